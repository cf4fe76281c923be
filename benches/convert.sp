intrip convert: eight DC inputs after a supply ramp

.include $ROOT/circuits/sar_adc.spice
.include $ROOT/benches/sar_ctrl_cosim.spice
.include $ROOT/benches/converter_rig.spice

* inputs: differential steps between sampling instants, 50 ohm per side
.param lsb={2*vref/1024}
.param d0={-460.5*lsb} d1={-329.5*lsb} d2={-197.5*lsb} d3={-66.5*lsb}
.param d4={65.5*lsb} d5={196.5*lsb} d6={328.5*lsb} d7={459.5*lsb}
.param tstep=60n t0=50n
vinp0 inp0 0 pwl(0 {vcm+d0/2} {t0+tstep} {vcm+d0/2} {t0+tstep+1n} {vcm+d1/2} {t0+2*tstep} {vcm+d1/2} {t0+2*tstep+1n} {vcm+d2/2}
+ {t0+3*tstep} {vcm+d2/2} {t0+3*tstep+1n} {vcm+d3/2} {t0+4*tstep} {vcm+d3/2} {t0+4*tstep+1n} {vcm+d4/2}
+ {t0+5*tstep} {vcm+d4/2} {t0+5*tstep+1n} {vcm+d5/2} {t0+6*tstep} {vcm+d5/2} {t0+6*tstep+1n} {vcm+d6/2}
+ {t0+7*tstep} {vcm+d6/2} {t0+7*tstep+1n} {vcm+d7/2})
vinn0 inn0 0 pwl(0 {vcm-d0/2} {t0+tstep} {vcm-d0/2} {t0+tstep+1n} {vcm-d1/2} {t0+2*tstep} {vcm-d1/2} {t0+2*tstep+1n} {vcm-d2/2}
+ {t0+3*tstep} {vcm-d2/2} {t0+3*tstep+1n} {vcm-d3/2} {t0+4*tstep} {vcm-d3/2} {t0+4*tstep+1n} {vcm-d4/2}
+ {t0+5*tstep} {vcm-d4/2} {t0+5*tstep+1n} {vcm-d5/2} {t0+6*tstep} {vcm-d5/2} {t0+6*tstep+1n} {vcm-d6/2}
+ {t0+7*tstep} {vcm-d6/2} {t0+7*tstep+1n} {vcm-d7/2})
rinp inp0 vinp 50
rinn inn0 vinn 50

* converter
xadc vinp vinn vref vcm clk rst_n phi_t c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_adc

.control
save v(vinp) v(vinn) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xadc.sample) v(xadc.join) v(xadc.clkc) v(xadc.q) v(clk) v(vdd) v(vref)
+ v(xadc.topp) v(xadc.topn) v(xadc.cinp) v(xadc.cinn)
+ v(xadc.xswp.g) v(xadc.xswp.g1) v(xadc.xswp.ct) v(xadc.xswp.cb) v(xadc.xswn.g) v(xadc.xswn.g1)
+ v(xadc.xinp.g) v(xadc.xinp.g1) v(xadc.xinn.g) v(xadc.xinn.g1)
tran 10p 600n 0 100p

* waveforms of the whole run for the conversion plot
wrdata convert_wave.txt v(clk) v(xadc.sample) v(xadc.join) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.cinp) v(xadc.cinn) v(xadc.q)

* device voltages in the sampling and input switches
let boot_vgs = vecmax(v(xadc.xswp.g) - v(vinp))
let boot_vgd = vecmax(v(xadc.xswp.g) - v(xadc.topp))
let boot_vds_cascode = vecmax(v(xadc.xswp.g) - v(xadc.xswp.g1))
let boot_vgs_n = vecmax(v(xadc.xswn.g) - v(vinn))
let boot_vdd_off = vecmax(v(vinp) - v(xadc.xswp.g))
let input_vgs = vecmax(v(xadc.xinp.g) - v(xadc.cinp))
let input_vgd = vecmax(v(xadc.xinp.g) - v(xadc.topp))
let input_vds_cascode = vecmax(v(xadc.xinp.g) - v(xadc.xinp.g1))
echo "boot_vgs_max_v = $&boot_vgs"
echo "boot_vgd_max_v = $&boot_vgd"
echo "boot_cascode_vds_max_v = $&boot_vds_cascode"
echo "boot_n_vgs_max_v = $&boot_vgs_n"
echo "boot_off_vdg_max_v = $&boot_vdd_off"
echo "input_vgs_max_v = $&input_vgs"
echo "input_vgd_max_v = $&input_vgd"
echo "input_cascode_vds_max_v = $&input_vds_cascode"

* one line per conversion: the input at its sampling edge and the code read 1 ns after valid
meas tran vdd_end find v(vdd) at=595n
let half = vdd_end/2

* While reset is low, sample follows the clock, so edges are counted from 37 ns on.

* gap from the sampling edge to join, second frame
meas tran tsample_edge when v(xadc.sample)=$&half fall=2 td=37n
meas tran tjoin_edge when v(xadc.join)=$&half rise=2 td=37n
let join_gap = (tjoin_edge - tsample_edge) * 1e9
echo "join_gap_ns = $&join_gap"
foreach k 1 2 3 4 5 6 7 8 9
  meas tran tsample when v(xadc.sample)=$&half fall=$k td=37n
  meas tran tvalid when v(valid)=$&half rise=$k
  let tread = tvalid + 1n
  meas tran vp find v(vinp) at=$&tsample
  meas tran vn find v(vinn) at=$&tsample
  let code = 0
  let weight = 512
  foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
    meas tran level find v($bit) at=$&tread
    if level > half
      let code = code + weight
    end
    let weight = weight / 2
  end
  let vd_mv = (vp - vn) * 1000
  echo "conversion $k vd_mv = $&vd_mv code = $&code"
end
.endc

.end
