* convert run: eight DC inputs, codes, switch voltages and join gap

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
+ v(xadc.xinp.g) v(xadc.xinp.g1) v(xadc.xinn.g) v(xadc.xinn.g1) v(vcm) v(xadc.dp7) v(xadc.xctl.clk_root)
+ v(xadc.xswp.sb) v(xadc.xswp.sbj) v(xadc.xswn.sbj) v(xadc.xswp.ct) v(xadc.xswp.cb) v(xadc.xswp.x) v(xadc.xswn.sb) v(xadc.xswn.ct) v(xadc.xswn.cb) v(xadc.xswn.x)
+ v(xadc.xinp.sb) v(xadc.xinp.jb) v(xadc.xinp.ct) v(xadc.xinp.cb) v(xadc.xinp.x)
+ v(xadc.xinn.sb) v(xadc.xinn.jb) v(xadc.xinn.ct) v(xadc.xinn.cb) v(xadc.xinn.x)
tran 10p 600n 0 100p

* waveforms of the whole run for the conversion plot
wrdata convert_wave.txt v(clk) v(xadc.sample) v(xadc.join) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.cinp) v(xadc.cinn) v(xadc.q)

* device voltages in the sampling and input switches
* Every device keeps abs(Vgs) and abs(Vgd) within 1.32 V. The cascodes MN5 may see 1.5 V from drain to source.
let boot_gate = vector(60)
let input_gate = vector(72)
* bootstrap_switch p, gate to source and gate to drain of each device
* MPI, MNI, MPJ, MNJ, MN1, MP3, MN4, MN5, MP11, MP6, MP7, MN8, MN9, MN10, MSW
let boot_gate[0] = vecmax(abs(v(xadc.sample) - v(vdd)))
let boot_gate[1] = vecmax(abs(v(xadc.sample) - v(xadc.xswp.sb)))
let boot_gate[2] = vecmax(abs(v(xadc.sample)))
let boot_gate[3] = vecmax(abs(v(xadc.sample) - v(xadc.xswp.sb)))
let boot_gate[4] = vecmax(abs(v(xadc.sample) - v(vdd)))
let boot_gate[5] = vecmax(abs(v(xadc.sample) - v(xadc.xswp.sbj)))
let boot_gate[6] = vecmax(abs(v(xadc.sample)))
let boot_gate[7] = vecmax(abs(v(xadc.sample) - v(xadc.xswp.sbj)))
let boot_gate[8] = vecmax(abs(v(xadc.xswp.sbj)))
let boot_gate[9] = vecmax(abs(v(xadc.xswp.sbj) - v(xadc.xswp.cb)))
let boot_gate[10] = vecmax(abs(v(xadc.xswp.g) - v(vdd)))
let boot_gate[11] = vecmax(abs(v(xadc.xswp.g) - v(xadc.xswp.ct)))
let boot_gate[12] = vecmax(abs(v(xadc.xswp.sb)))
let boot_gate[13] = vecmax(abs(v(xadc.xswp.sb) - v(xadc.xswp.g1)))
let boot_gate[14] = vecmax(abs(v(vdd) - v(xadc.xswp.g1)))
let boot_gate[15] = vecmax(abs(v(vdd) - v(xadc.xswp.g)))
let boot_gate[16] = vecmax(abs(v(xadc.xswp.sb) - v(vdd)))
let boot_gate[17] = vecmax(abs(v(xadc.xswp.sb) - v(xadc.xswp.g1)))
let boot_gate[18] = vecmax(abs(v(xadc.xswp.x) - v(xadc.xswp.ct)))
let boot_gate[19] = vecmax(abs(v(xadc.xswp.x) - v(xadc.xswp.g)))
let boot_gate[20] = vecmax(abs(v(xadc.sample) - v(vdd)))
let boot_gate[21] = vecmax(abs(v(xadc.sample) - v(xadc.xswp.x)))
let boot_gate[22] = vecmax(abs(v(xadc.xswp.g) - v(xadc.xswp.cb)))
let boot_gate[23] = vecmax(abs(v(xadc.xswp.g) - v(xadc.xswp.x)))
let boot_gate[24] = vecmax(abs(v(xadc.sample) - v(xadc.xswp.cb)))
let boot_gate[25] = vecmax(abs(v(xadc.sample) - v(xadc.xswp.x)))
let boot_gate[26] = vecmax(abs(v(xadc.xswp.g) - v(vinp)))
let boot_gate[27] = vecmax(abs(v(xadc.xswp.g) - v(xadc.xswp.cb)))
let boot_gate[28] = vecmax(abs(v(xadc.xswp.g) - v(vinp)))
let boot_gate[29] = vecmax(abs(v(xadc.xswp.g) - v(xadc.topp)))
* bootstrap_switch n, gate to source and gate to drain of each device
* MPI, MNI, MPJ, MNJ, MN1, MP3, MN4, MN5, MP11, MP6, MP7, MN8, MN9, MN10, MSW
let boot_gate[30] = vecmax(abs(v(xadc.sample) - v(vdd)))
let boot_gate[31] = vecmax(abs(v(xadc.sample) - v(xadc.xswn.sb)))
let boot_gate[32] = vecmax(abs(v(xadc.sample)))
let boot_gate[33] = vecmax(abs(v(xadc.sample) - v(xadc.xswn.sb)))
let boot_gate[34] = vecmax(abs(v(xadc.sample) - v(vdd)))
let boot_gate[35] = vecmax(abs(v(xadc.sample) - v(xadc.xswn.sbj)))
let boot_gate[36] = vecmax(abs(v(xadc.sample)))
let boot_gate[37] = vecmax(abs(v(xadc.sample) - v(xadc.xswn.sbj)))
let boot_gate[38] = vecmax(abs(v(xadc.xswn.sbj)))
let boot_gate[39] = vecmax(abs(v(xadc.xswn.sbj) - v(xadc.xswn.cb)))
let boot_gate[40] = vecmax(abs(v(xadc.xswn.g) - v(vdd)))
let boot_gate[41] = vecmax(abs(v(xadc.xswn.g) - v(xadc.xswn.ct)))
let boot_gate[42] = vecmax(abs(v(xadc.xswn.sb)))
let boot_gate[43] = vecmax(abs(v(xadc.xswn.sb) - v(xadc.xswn.g1)))
let boot_gate[44] = vecmax(abs(v(vdd) - v(xadc.xswn.g1)))
let boot_gate[45] = vecmax(abs(v(vdd) - v(xadc.xswn.g)))
let boot_gate[46] = vecmax(abs(v(xadc.xswn.sb) - v(vdd)))
let boot_gate[47] = vecmax(abs(v(xadc.xswn.sb) - v(xadc.xswn.g1)))
let boot_gate[48] = vecmax(abs(v(xadc.xswn.x) - v(xadc.xswn.ct)))
let boot_gate[49] = vecmax(abs(v(xadc.xswn.x) - v(xadc.xswn.g)))
let boot_gate[50] = vecmax(abs(v(xadc.sample) - v(vdd)))
let boot_gate[51] = vecmax(abs(v(xadc.sample) - v(xadc.xswn.x)))
let boot_gate[52] = vecmax(abs(v(xadc.xswn.g) - v(xadc.xswn.cb)))
let boot_gate[53] = vecmax(abs(v(xadc.xswn.g) - v(xadc.xswn.x)))
let boot_gate[54] = vecmax(abs(v(xadc.sample) - v(xadc.xswn.cb)))
let boot_gate[55] = vecmax(abs(v(xadc.sample) - v(xadc.xswn.x)))
let boot_gate[56] = vecmax(abs(v(xadc.xswn.g) - v(vinn)))
let boot_gate[57] = vecmax(abs(v(xadc.xswn.g) - v(xadc.xswn.cb)))
let boot_gate[58] = vecmax(abs(v(xadc.xswn.g) - v(vinn)))
let boot_gate[59] = vecmax(abs(v(xadc.xswn.g) - v(xadc.topn)))
* comp_input p
let input_gate[0] = vecmax(abs(v(xadc.sample) - v(vdd)))
let input_gate[1] = vecmax(abs(v(xadc.sample) - v(xadc.xinp.sb)))
let input_gate[2] = vecmax(abs(v(xadc.sample)))
let input_gate[3] = vecmax(abs(v(xadc.sample) - v(xadc.xinp.sb)))
let input_gate[4] = vecmax(abs(v(xadc.join) - v(vdd)))
let input_gate[5] = vecmax(abs(v(xadc.join) - v(xadc.xinp.jb)))
let input_gate[6] = vecmax(abs(v(xadc.join)))
let input_gate[7] = vecmax(abs(v(xadc.join) - v(xadc.xinp.jb)))
let input_gate[8] = vecmax(abs(v(xadc.sample) - v(vcm)))
let input_gate[9] = vecmax(abs(v(xadc.sample) - v(xadc.cinp)))
let input_gate[10] = vecmax(abs(v(xadc.xinp.sb) - v(vcm)))
let input_gate[11] = vecmax(abs(v(xadc.xinp.sb) - v(xadc.cinp)))
let input_gate[12] = vecmax(abs(v(xadc.xinp.jb)))
let input_gate[13] = vecmax(abs(v(xadc.xinp.jb) - v(xadc.xinp.cb)))
let input_gate[14] = vecmax(abs(v(xadc.xinp.g) - v(vdd)))
let input_gate[15] = vecmax(abs(v(xadc.xinp.g) - v(xadc.xinp.ct)))
let input_gate[16] = vecmax(abs(v(xadc.xinp.jb)))
let input_gate[17] = vecmax(abs(v(xadc.xinp.jb) - v(xadc.xinp.g1)))
let input_gate[18] = vecmax(abs(v(vdd) - v(xadc.xinp.g1)))
let input_gate[19] = vecmax(abs(v(vdd) - v(xadc.xinp.g)))
let input_gate[20] = vecmax(abs(v(xadc.xinp.jb) - v(vdd)))
let input_gate[21] = vecmax(abs(v(xadc.xinp.jb) - v(xadc.xinp.g1)))
let input_gate[22] = vecmax(abs(v(xadc.xinp.x) - v(xadc.xinp.ct)))
let input_gate[23] = vecmax(abs(v(xadc.xinp.x) - v(xadc.xinp.g)))
let input_gate[24] = vecmax(abs(v(xadc.join) - v(vdd)))
let input_gate[25] = vecmax(abs(v(xadc.join) - v(xadc.xinp.x)))
let input_gate[26] = vecmax(abs(v(xadc.xinp.g) - v(xadc.xinp.cb)))
let input_gate[27] = vecmax(abs(v(xadc.xinp.g) - v(xadc.xinp.x)))
let input_gate[28] = vecmax(abs(v(xadc.join) - v(xadc.xinp.cb)))
let input_gate[29] = vecmax(abs(v(xadc.join) - v(xadc.xinp.x)))
let input_gate[30] = vecmax(abs(v(xadc.xinp.g) - v(xadc.topp)))
let input_gate[31] = vecmax(abs(v(xadc.xinp.g) - v(xadc.xinp.x)))
let input_gate[32] = vecmax(abs(v(xadc.xinp.g) - v(xadc.cinp)))
let input_gate[33] = vecmax(abs(v(xadc.xinp.g) - v(xadc.xinp.x)))
let input_gate[34] = vecmax(abs(v(xadc.xinp.g) - v(xadc.cinp)))
let input_gate[35] = vecmax(abs(v(xadc.xinp.g) - v(xadc.topp)))
* comp_input n
let input_gate[36] = vecmax(abs(v(xadc.sample) - v(vdd)))
let input_gate[37] = vecmax(abs(v(xadc.sample) - v(xadc.xinn.sb)))
let input_gate[38] = vecmax(abs(v(xadc.sample)))
let input_gate[39] = vecmax(abs(v(xadc.sample) - v(xadc.xinn.sb)))
let input_gate[40] = vecmax(abs(v(xadc.join) - v(vdd)))
let input_gate[41] = vecmax(abs(v(xadc.join) - v(xadc.xinn.jb)))
let input_gate[42] = vecmax(abs(v(xadc.join)))
let input_gate[43] = vecmax(abs(v(xadc.join) - v(xadc.xinn.jb)))
let input_gate[44] = vecmax(abs(v(xadc.sample) - v(vcm)))
let input_gate[45] = vecmax(abs(v(xadc.sample) - v(xadc.cinn)))
let input_gate[46] = vecmax(abs(v(xadc.xinn.sb) - v(vcm)))
let input_gate[47] = vecmax(abs(v(xadc.xinn.sb) - v(xadc.cinn)))
let input_gate[48] = vecmax(abs(v(xadc.xinn.jb)))
let input_gate[49] = vecmax(abs(v(xadc.xinn.jb) - v(xadc.xinn.cb)))
let input_gate[50] = vecmax(abs(v(xadc.xinn.g) - v(vdd)))
let input_gate[51] = vecmax(abs(v(xadc.xinn.g) - v(xadc.xinn.ct)))
let input_gate[52] = vecmax(abs(v(xadc.xinn.jb)))
let input_gate[53] = vecmax(abs(v(xadc.xinn.jb) - v(xadc.xinn.g1)))
let input_gate[54] = vecmax(abs(v(vdd) - v(xadc.xinn.g1)))
let input_gate[55] = vecmax(abs(v(vdd) - v(xadc.xinn.g)))
let input_gate[56] = vecmax(abs(v(xadc.xinn.jb) - v(vdd)))
let input_gate[57] = vecmax(abs(v(xadc.xinn.jb) - v(xadc.xinn.g1)))
let input_gate[58] = vecmax(abs(v(xadc.xinn.x) - v(xadc.xinn.ct)))
let input_gate[59] = vecmax(abs(v(xadc.xinn.x) - v(xadc.xinn.g)))
let input_gate[60] = vecmax(abs(v(xadc.join) - v(vdd)))
let input_gate[61] = vecmax(abs(v(xadc.join) - v(xadc.xinn.x)))
let input_gate[62] = vecmax(abs(v(xadc.xinn.g) - v(xadc.xinn.cb)))
let input_gate[63] = vecmax(abs(v(xadc.xinn.g) - v(xadc.xinn.x)))
let input_gate[64] = vecmax(abs(v(xadc.join) - v(xadc.xinn.cb)))
let input_gate[65] = vecmax(abs(v(xadc.join) - v(xadc.xinn.x)))
let input_gate[66] = vecmax(abs(v(xadc.xinn.g) - v(xadc.topn)))
let input_gate[67] = vecmax(abs(v(xadc.xinn.g) - v(xadc.xinn.x)))
let input_gate[68] = vecmax(abs(v(xadc.xinn.g) - v(xadc.cinn)))
let input_gate[69] = vecmax(abs(v(xadc.xinn.g) - v(xadc.xinn.x)))
let input_gate[70] = vecmax(abs(v(xadc.xinn.g) - v(xadc.cinn)))
let input_gate[71] = vecmax(abs(v(xadc.xinn.g) - v(xadc.topn)))
let boot_gate_max = vecmax(boot_gate)
let input_gate_max = vecmax(input_gate)
let boot_cascode = vecmax(abs(v(xadc.xswp.g) - v(xadc.xswp.g1)))
let boot_cascode_n = vecmax(abs(v(xadc.xswn.g) - v(xadc.xswn.g1)))
let input_cascode = vecmax(abs(v(xadc.xinp.g) - v(xadc.xinp.g1)))
let input_cascode_n = vecmax(abs(v(xadc.xinn.g) - v(xadc.xinn.g1)))
let boot_cascode_max = (boot_cascode + boot_cascode_n + abs(boot_cascode - boot_cascode_n)) / 2
let input_cascode_max = (input_cascode + input_cascode_n + abs(input_cascode - input_cascode_n)) / 2
* name every device term above 1.32 V in the log, by its place in the lists above
let k = 0
while k < length(boot_gate)
  let term = boot_gate[k]
  if term gt 1.32
    echo "switch stress: bootstrap_switch term $&k at $&term V"
  end
  let k = k + 1
end
let k = 0
while k < length(input_gate)
  let term = input_gate[k]
  if term gt 1.32
    echo "switch stress: comp_input term $&k at $&term V"
  end
  let k = k + 1
end
echo "boot_gate_v = $&boot_gate_max"
echo "boot_cascode_v = $&boot_cascode_max"
echo "input_gate_v = $&input_gate_max"
echo "input_cascode_v = $&input_cascode_max"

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

