* late decision at the capture edge

* reltol and pivtol of the convert run with the routed logic
* That run did not finish in 70 minutes at reltol=1e-4, and leakage-held nodes in the
* kit cells need the low pivot threshold at slow_cold.
.option reltol=1e-3 pivtol=1e-20

* DC differential input, 50 ohm per side
vinp0 inp0 0 {vcm + vdiff/2}
vinn0 inn0 0 {vcm - vdiff/2}
rinp inp0 vinp 50
rinn inn0 vinn 50

* preset the comparator's output latch in T0 of the second frame
* The switch forces q from 93 ns to 97 ns, while comp_en is low and no strobe can
* write the latch, and the latch then holds the state. The first decision of the frame
* moves q only when it differs from the preset, which is the case that meets the
* capture edge. The first frame is not used: after the supply ramp the boot capacitors
* are empty, and its samples near mid-scale are about 6 LSB off at slow_cold.
epre preset_level 0 vdd 0 {preset}
vpreset_gate preset_gate 0 pwl(0 0 93n 0 93.05n 1 97n 1 97.05n 0)
spre xadc.q preset_level preset_gate 0 preset_switch
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* converter
xadc vinp vinn vref vcm clk rst_n phi_t c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_adc

.csparam stop_time = {stop}
.csparam preset_state = {preset}
.csparam vdiff_uv = {vdiff*1e6}

.control
set num_threads=1
save v(clk) v(vdd) v(vref) v(valid) v(xadc.q) v(xadc.clkc) v(xadc.dc8) v(xadc.dcb8)
+ v(xadc.xctl.n_next_decision_8_) v(xadc.xctl.n_net89) v(xadc.xcmp.outp) v(xadc.xcmp.outn)
+ v(xadc.cinp) v(xadc.cinn) v(xadc.topp) v(xadc.topn) v(xadc.sample)
+ v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5) v(xadc.bp4) v(xadc.bp3) v(xadc.bp2) v(xadc.bp1) v(xadc.bp0)
+ v(xadc.bn8) v(xadc.bn7) v(xadc.bn6) v(xadc.bn5) v(xadc.bn4) v(xadc.bn3) v(xadc.bn2) v(xadc.bn1) v(xadc.bn0)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 10p $&stop_time 0 100p

* waveforms of the second frame's first decision
wrdata late_decision_wave.txt v(clk) v(xadc.clkc) v(xadc.q) v(xadc.xcmp.outp) v(xadc.xcmp.outn)
+ v(xadc.xctl.n_next_decision_8_) v(xadc.xctl.n_net89) v(xadc.dc8) v(xadc.dcb8) v(xadc.bp8) v(xadc.bn8)
+ v(xadc.cinp) v(xadc.cinn) v(xadc.topp) v(xadc.topn) v(xadc.sample)

* A failed meas keeps its old value, so each one starts from an impossible value
* and is checked. Plates undershoot 0 V by a few nV, so that value is -100.
let vdd_end = -100
meas tran vdd_end find v(vdd) at=35n
let vref_end = -100
meas tran vref_end find v(vref) at=35n
let half = vdd_end/2
let plate_half = vref_end/2
echo "late vdiff_uv = $&vdiff_uv"
echo "late preset = $&preset_state"

* The second frame's T2 starts at 102.5 ns. Its falling edge at 105 ns captures bit 8.
let t_capture = -100
meas tran t_capture when v(clk)=$&half fall=1 td=104n
let t_strobe = -100
meas tran t_strobe when v(xadc.clkc)=$&half rise=1 td=102.5n
echo "late capture_s = $&t_capture"
echo "late strobe_s = $&t_strobe"

* latch outputs, the first to rise is the comparator's own decision
let t_outp = -100
meas tran t_outp when v(xadc.xcmp.outp)=$&half rise=1 td=102.5n
let t_outn = -100
meas tran t_outn when v(xadc.xcmp.outn)=$&half rise=1 td=102.5n
if t_outp gt 0 and t_outp lt 107.5n and (t_outn lt 0 or t_outn gt t_outp)
  echo "late latch = 1 $&t_outp"
else
  if t_outn gt 0 and t_outn lt 107.5n
    echo "late latch = 0 $&t_outn"
  else
    echo "late latch = none"
  end
end

* q's edge in T2, if q moved before the rising edge of T3
let t_q = -100
meas tran t_q when v(xadc.q)=$&half cross=1 td=102.5n
if t_q gt 0 and t_q lt 107.5n
  echo "late q_edge_s = $&t_q"
else
  echo "late q_edge_s = none"
end
let q_t2 = -100
meas tran q_t2 find v(xadc.q) at=107.3n
echo "late q_t2 = $&q_t2"

* stop here in a run that only looks for the trip point
if stop_time lt 154n
  quit
end

* plate bits at the end of each step from T3 to T11
* After the edge at the end of T(k+2), bits 8 to 8-k hold decisions.
let step = 0
while step le 9
  let t_read = 107.4n + step*5n
  foreach side bp bn
    let bits = 0
    let weight = 256
    foreach bit 8 7 6 5 4 3 2 1 0
      let level = -100
      meas tran level find v(xadc.$side$bit) at=$&t_read
      if level lt -50
        let bits = -1
        break
      end
      if level gt plate_half
        let bits = bits + weight
      end
      let weight = weight / 2
    end
    echo "late step $&step $side = $&bits"
  end
  let step = step + 1
end

* the codes of both frames, read 1 ns after valid
foreach frame 1 2
  let t_valid = -100
  meas tran t_valid when v(valid)=$&half rise=$frame
  if t_valid gt 0
    let t_read = t_valid + 1n
    let code = 0
    let weight = 512
    foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
      let level = -100
      meas tran level find v($bit) at=$&t_read
      if level lt -50
        let code = -1
        break
      end
      if level gt half
        let code = code + weight
      end
      let weight = weight / 2
    end
    echo "late code $frame = $&code"
  else
    echo "late code $frame = none"
  end
end
.endc
