intrip comp_input series resistance and 1 LSB settling into the comparator

.include $ROOT/circuits/comparator.spice

.param rprobe_on = 100k
.param rprobe = {rprobe_on}
.param tjoin = 10.8n
.param tprobe = 13n
.param tprobe_end = 18n
.param thold = 19n
.param tstep = 22n
.param tend = 26n

* apply the supplies
vdd vdd 0 {vdd}
vref0 ref0 0 {vref}
rref ref0 vref 0.5
cref vref 0 1n
vcm0 cm0 0 {vcm}
rcm cm0 vcm 5
ccm vcm 0 1n

* sample the top plate at VCM, then leave it floating from thold
* The sampling switch holds the top plate while the probe current flows.
vin in0 0 {vcm}
rin in0 vin 50
vsw sw0 0 pwl(0 {vdd} {thold} {vdd} {thold + 50p} 0)
rsw sw0 swon 50
xswitch vin top swon vdd 0 bootstrap_switch

* reset code on the array, bit 0 steps 1 LSB at tstep
* Bit 0 steps through its test input, as when bit 1 is decided, because p masks d at the reset code.
vd8 d8 0 {vdd}
vd7 d7 0 0
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vp8 p8 0 {vdd}
vp7 p7 0 {vdd}
vp6 p6 0 {vdd}
vp5 p5 0 {vdd}
vp4 p4 0 {vdd}
vp3 p3 0 {vdd}
vp2 p2 0 {vdd}
vp1 p1 0 {vdd}
vp0 p0 0 {vdd}
vt7 t7 0 0
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vpark park 0 0
vparkb park_b 0 {vdd}
vtz tz0 0 pwl(0 0 {tstep} 0 {tstep + 50p} {vdd})
rtz tz0 t0 100
xarray top b8 b7 b6 b5 b4 b3 b2 b1 b0 0 cdac_array
xdriver d8 d7 d6 d5 d4 d3 d2 d1 d0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd 0 cdac_driver

* release cin from VCM, then join
vsample sample0 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
rsample sample0 sample 50
vjoin join0 0 pwl(0 0 {tjoin} 0 {tjoin + 50p} {vdd})
rjoin join0 join 200
csample sample 0 20f
cjoin join 0 15f
xinput top cin sample join vcm vdd 0 comp_input

* probe current into cin, about 5 uA while the probe source is high
vprobe probe0 0 pwl(0 {vcm} {tprobe} {vcm} {tprobe + 100p} {vcm + 0.5} {tprobe_end} {vcm + 0.5} {tprobe_end + 100p} {vcm})
rp probe0 cin {rprobe}

* load cin with the comparator in its reset phase, as during DAC settling
vclk clk0 0 0
rclk clk0 clkc 100
vclkb clkb0 0 {vdd}
rclkb clkb0 clkcb 100
vphi phi0 0 {vdd}
rphi phi0 phi_t 1k
vinn inn0 0 {vcm}
rinn inn0 inn 1k
cinn inn 0 2.1p
xcomparator cin inn clkc clkcb phi_t q qb vdd 0 comparator

.csparam lsb = {2*vref/1024}
.csparam probe_ohm = {rprobe_on}
.csparam half_ref = {vref/2}
.csparam t_probe_read = {tprobe_end - 0.2n}
.csparam t_before = {tstep - 0.1n}
.csparam t_final = {tend - 0.1n}

.control
set num_threads=1
setplot const
let ron_figure = -1
let settle_figure = -1

* resistance, probe current through the switch into the held top plate
save v(top) v(cin) v(probe0)
tran 5p 18n
let v_cin = -10
let v_top = -10
let v_probe = -10
meas tran v_cin find v(cin) at=$&t_probe_read
meas tran v_top find v(top) at=$&t_probe_read
meas tran v_probe find v(probe0) at=$&t_probe_read
let current = (v_probe - v_cin) / probe_ohm
let drop = v_cin - v_top
echo "comp_input: probe $&current A, drop $&drop V"
if v_cin gt -5 and v_top gt -5 and v_probe gt -5 and current gt 1e-6 and drop gt 0
  let const.ron_figure = drop / current
end
setplot const
destroy all

* settling, the probe disconnected and the top plate floating
alterparam rprobe = 1e12
reset
save v(top) v(cin) v(b0)
tran 2p $&t_final
let t_dac = -1
let cin_before = -10
let cin_final = -10
let top_before = -10
let top_final = -10
meas tran t_dac when v(b0)=$&half_ref rise=1
meas tran cin_before find v(cin) at=$&t_before
meas tran cin_final find v(cin) at=$&t_final
meas tran top_before find v(top) at=$&t_before
meas tran top_final find v(top) at=$&t_final
let step_lsb = (top_final - top_before) / lsb
let cin_step_lsb = (cin_final - cin_before) / lsb
echo "comp_input: top step $&step_lsb LSB, cin step $&cin_step_lsb LSB"
if t_dac gt 0 and cin_before gt -5 and cin_final gt -5 and step_lsb gt 0.7 and step_lsb lt 1.3 and cin_step_lsb gt 0.7
  let error_lsb = abs(v(cin) - cin_final) / lsb
  let t_settled = -1
  meas tran t_settled when error_lsb=0.1 fall=last
  if t_settled gt t_dac
    let const.settle_figure = t_settled - t_dac
  end
end
setplot const

* print only what was measured
if ron_figure gt 0
  echo "ron_ohm = $&ron_figure"
else
  echo "comp_input: resistance not measured"
end
if settle_figure gt 0
  let settle_ns = settle_figure * 1e9
  echo "settle_ns = $&settle_ns"
else
  echo "comp_input: settling not measured"
end
.endc

.end
