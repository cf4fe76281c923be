intrip DAC settling: the converter's analog path with q from a pattern and no comparator strobe

.include $ROOT/circuits/comparator.spice
.include $ROOT/benches/sar_ctrl_cosim.spice
.include $ROOT/benches/converter_rig.spice

* inputs at 0.45 V differential, 50 ohm per side
vinp0 inp0 0 {vcm + 0.225}
vinn0 inn0 0 {vcm - 0.225}
rinp inp0 vinp 50
rinn inn0 vinn 50

* q alternates each decision, starting high in the first two frames and low in the third
* Each level is set 1 ns after a rising edge, well before the falling edge registers it.
vq q0 0 pwl(0 0 43.5n 0 43.55n {vdd} 48.5n {vdd} 48.55n 0 53.5n 0 53.55n {vdd} 58.5n {vdd} 58.55n 0
+ 63.5n 0 63.55n {vdd} 68.5n {vdd} 68.55n 0 73.5n 0 73.55n {vdd} 78.5n {vdd} 78.55n 0 83.5n 0
+ 83.55n {vdd} 88.5n {vdd} 88.55n 0 103.5n 0 103.55n {vdd} 108.5n {vdd} 108.55n 0 113.5n 0
+ 113.55n {vdd} 118.5n {vdd} 118.55n 0 123.5n 0 123.55n {vdd} 128.5n {vdd} 128.55n 0 133.5n 0
+ 133.55n {vdd} 138.5n {vdd} 138.55n 0 143.5n 0 143.55n {vdd} 148.5n {vdd} 148.55n 0 168.5n 0
+ 168.55n {vdd} 173.5n {vdd} 173.55n 0 178.5n 0 178.55n {vdd} 183.5n {vdd} 183.55n 0 188.5n 0
+ 188.55n {vdd} 193.5n {vdd} 193.55n 0 198.5n 0 198.55n {vdd} 203.5n {vdd} 203.55n 0 208.5n 0
+ 208.55n {vdd})
rq q0 q 1k

* the analog path of sar_adc
XSWP vinp topp sample vdd 0 bootstrap_switch
XSWN vinn topn sample vdd 0 bootstrap_switch
XARP topp bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 0 cdac_array
XARN topn bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac_array
XDRP dcb8 dcb7 dcb6 dcb5 dcb4 dcb3 dcb2 dcb1 dcb0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref vdd 0 cdac_driver
XDRN dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0 park park_b bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd 0 cdac_driver
XINP topp cinp sample join vcm vdd 0 comp_input
XINN topn cinn sample join vcm vdd 0 comp_input
XCLK clk sample_en comp_en sample join clkc clkcb vdd 0 clock_gen
XCTL clk rst_n q phi_t sample_en comp_en park park_b t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0
+ dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dcb8 dcb7 dcb6 dcb5 dcb4 dcb3 dcb2 dcb1 dcb0
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_ctrl

* The comparator loads cin with its clock held in reset, so no kickback disturbs the inputs.
XCMP cinp cinn 0 vdd phi_t qcmp qbcmp vdd 0 comparator

* wire estimates of sar_adc, clkc and clkcb on their own loads
CWS sample 0 20f
CWJ join 0 15f
CWC clkc 0 10f
CWCB clkcb 0 10f
CWQ q 0 5f

.control
set num_threads=1
save v(xclk.clkc) v(clkc) v(clk) v(cinp) v(cinn) v(topp) v(topn) v(vdd) v(valid) v(sample)
* XSPICE lowers trtol from 7 to 1 for the whole circuit once the d_cosim view is in it;
* xtrtol keeps ngspice's analog default. The figure is the plate voltage at each strobe, not
* a peak voltage (design note on the CI time).
set xtrtol=7
tran 10p 212n 0 100p

* comparator input at each clkc rise against its value at the next falling clock edge
* The first frame is left out, because VREF's board decoupling (1 ohm into 10 nF) is still
* charging from the supply ramp then and moves the plates by about 1 mV/ns.
meas tran vdd_end find v(vdd) at=210n
let half = vdd_end / 2
let cin_diff = v(cinp) - v(cinn)
let worst = 0
let count = 0
* A failed meas keeps its old value, so each one starts from a marker and a strobe
* counts only when all four were measured.
foreach n 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  let t_strobe = -1
  let t_fall = -1
  let v_strobe = -10
  let v_end = -10
  meas tran t_strobe when v(clkc)=$&half rise=$n td=37n
  meas tran t_fall when v(clk)=$&half fall=1 td=$&t_strobe
  meas tran v_strobe find cin_diff at=$&t_strobe
  meas tran v_end find cin_diff at=$&t_fall
  if t_strobe gt 0 and t_fall gt t_strobe and v_strobe gt -5 and v_end gt -5
    let residue = abs(v_strobe - v_end) / lsb_v
    echo "settle strobe $n residue_lsb $&residue"
    if residue gt worst
      let worst = residue
    end
    let count = count + 1
  else
    echo "settle strobe $n not measured"
  end
end
if count = 20
  echo "settle_error_lsb = $&worst"
end
.endc

.csparam lsb_v={2*vref/1024}

.end
