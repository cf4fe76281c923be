intrip steps: device voltages of the sampling network at full-scale steps, screen loads and a reset

.include $ROOT/circuits/comparator.spice
.include $ROOT/benches/sar_ctrl_cosim.spice
.include $ROOT/benches/converter_rig.spice

* frame timing
* The reset is released at 31.1 ns, in the low phase before the rising edge that starts T0,
* and the sampling edges (falling edge of T1) come at 40 ns + k * 60 ns. Tracking starts
* 10 ns before each, at the falling edge of T11, and the DAC returns at the rising edge of
* T0. A reset at 409 ns moves the later frames by 30 ns.
.param full={vref/2} load={(vref + 30m)/2}

* inputs, 50 ohm per side
* Each step starts 5.5 ns after a sampling edge, so the open switch holds one full scale
* while its input moves to the other. The frames sample -FS, +FS, -FS, +FS, then two screen
* loads 30 mV beyond -FS, then +FS. Its conversion is stopped by the reset just after the
* input has stepped back to -FS, and the two frames after the reset sample -FS and +FS.
vinp0 inp0 0 pwl(0 {vcm-full} 45.5n {vcm-full} 46.5n {vcm+full} 105.5n {vcm+full} 106.5n {vcm-full}
+ 165.5n {vcm-full} 166.5n {vcm+full} 225.5n {vcm+full} 226.5n {vcm-load} 345.5n {vcm-load} 346.5n {vcm+full}
+ 405.5n {vcm+full} 406.5n {vcm-full} 435.5n {vcm-full} 436.5n {vcm+full})
vinn0 inn0 0 pwl(0 {vcm+full} 45.5n {vcm+full} 46.5n {vcm-full} 105.5n {vcm-full} 106.5n {vcm+full}
+ 165.5n {vcm+full} 166.5n {vcm-full} 225.5n {vcm-full} 226.5n {vcm+load} 345.5n {vcm+load} 346.5n {vcm-full}
+ 405.5n {vcm-full} 406.5n {vcm+full} 435.5n {vcm+full} 436.5n {vcm-full})
rinp inp0 vinp 50
rinn inn0 vinn 50

* decisions, every one 1 in a plus frame and 0 in a minus frame
* Each frame's level is set 1 ns after the rising edge of T2, well before the first capture.
vq q0 0 pwl(0 0 103.5n 0 103.55n {vdd} 163.5n {vdd} 163.55n 0 223.5n 0 223.55n {vdd}
+ 283.5n {vdd} 283.55n 0 403.5n 0 403.55n {vdd} 433.5n {vdd} 433.55n 0 493.5n 0 493.55n {vdd})
rq q0 q 1k

* reset of the logic
* The rig's reset is released after the supply ramp. This one also falls in the high phase of
* T3 of the seventh frame, 2.5 ns after its input has stepped to the other full scale and
* 1 ns before the edge that would take bit 7, so the switches close across the whole step
* with the DAC in mid-conversion. It is released in the low phase 12 ns later, before the
* rising edge that starts the next T0.
vreset reset0 0 pwl(0 0 31.1n 0 31.3n {vdd} 409n {vdd} 409.2n 0 421.1n 0 421.3n {vdd})
rreset reset0 reset_n 1k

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
XCTL clk reset_n q phi_t sample_en comp_en park park_b t7 t6 t5 t4 t3 t2 t1 t0
+ p8 p7 p6 p5 p4 p3 p2 p1 p0
+ dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ dcb8 dcb7 dcb6 dcb5 dcb4 dcb3 dcb2 dcb1 dcb0
+ c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_ctrl

* The comparator loads cin with its clock held in reset, so no kickback disturbs the inputs.
XCMP cinp cinn 0 vdd phi_t qcmp qbcmp vdd 0 comparator

* wire estimates of sar_adc
CWS sample 0 20f
CWJ join 0 15f
CWC clkc 0 10f
CWCB clkcb 0 10f
CWQ q 0 5f

.control
set num_threads=1
save v(clk) v(reset_n) v(q) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(sample) v(join) v(topp) v(topn) v(vinp) v(vinn) v(xswp.g) v(xswn.g) v(xinp.g) v(xinn.g)
+ v(bp8) v(bn8) v(bp7) v(bn7) v(vdd) v(vref)
tran 10p 560n 0 100p

* waveforms for reading the frames
wrdata steps_wave.txt v(clk) v(reset_n) v(sample) v(join) v(topp) v(topn) v(vinp) v(vinn)
+ v(xswp.g) v(xswn.g) v(xinp.g) v(xinn.g) v(bp8) v(bn8) v(bp7) v(bn7)

* the codes of the eight complete frames
* The fifth and sixth frames are the screen loads, and the reset stops the seventh.
meas tran vdd_end find v(vdd) at=555n
meas tran vref_end find v(vref) at=555n
let half = vdd_end / 2
let plate_half = vref_end / 2
let expected = vector(8) * 0
let expected[1] = 1023
let expected[3] = 1023
let expected[7] = 1023
let wrong = 0
let read = 0
let frame = 0
while frame lt 8
  let rise = frame + 1
  let t_valid = -1
  meas tran t_valid when v(valid)=$&half rise=$&rise
  if t_valid gt 0
    let t_read = t_valid + 1n
    let code = 0
    let weight = 512
    foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
      let level = -1
      meas tran level find v($bit) at=$&t_read
      if level gt half
        let code = code + weight
      end
      let weight = weight / 2
    end
    let want = expected[frame]
    echo "frame $&rise code $&code, expected $&want"
    if code ne want
      let wrong = wrong + 1
    end
    let read = read + 1
  else
    echo "frame $&rise: valid not seen"
  end
  let frame = frame + 1
end

* the frame end of each sampling edge
* The return raises bit 8 on exactly one side and drops bit 7 on exactly one side, so the
* sums of the two sides always cross and no measure is left without a value. Bit 8's sum
* rises at no other time after a sampling edge. Bit 7 last moves at its own decision in T3,
* so its sum is searched from 2.5 ns before tracking starts. The lead is from the last rise
* of sample before the first of the two, and the tracking left is from there to the next
* fall of sample. In reset sample follows the clock, so the seventh frame's return comes
* in a later high phase than its first rise; its lead is kept apart from the frame ends.
let plates8 = v(bp8) + v(bn8)
let plates7 = v(bp7) + v(bn7)
let rise8 = 1.5 * vref_end
let fall7 = 0.5 * vref_end
let returns = 0
let tracks = 0
let lead_min = 1e3
let track_min = 1e3
let reset_lead = -1e3
foreach edge_ns 38 98 158 218 278 338 398 428 488
  let t_open = -1
  let t_close = -1
  let t_next = -1
  let t_move = -1
  let t_move7 = -1
  let reset_level = -1
  let t_from = $edge_ns * 1e-9
  meas tran t_open when v(sample)=$&half fall=1 td=$&t_from
  if t_open gt 0
    meas tran t_close when v(sample)=$&half rise=1 td=$&t_open
  end
  if t_close gt t_open
    let t_window = t_close - 2.5n
    meas tran t_next when v(sample)=$&half fall=1 td=$&t_close
    meas tran reset_level find v(reset_n) at=$&t_close
    meas tran t_move when plates8=$&rise8 rise=1 td=$&t_open
    meas tran t_move7 when plates7=$&fall7 fall=1 td=$&t_window
    if t_move7 gt 0 and t_move7 lt t_move
      let t_move = t_move7
    end
    let t_rise = t_close
    while t_next gt 0 and t_next lt t_move
      meas tran t_rise when v(sample)=$&half rise=1 td=$&t_next
      meas tran t_next when v(sample)=$&half fall=1 td=$&t_rise
    end
  end
  if t_move gt t_close and t_close gt 0
    let lead = (t_move - t_rise) * 1e9
    let rise_ns = t_rise * 1e9
    if reset_level lt half
      let reset_lead = lead
      echo "reset after the edge at $edge_ns ns: sample rises at $&rise_ns ns, DAC moves $&lead ns later"
    else
      echo "frame end after the edge at $edge_ns ns: tracking from $&rise_ns ns, DAC moves $&lead ns later"
      if lead lt lead_min
        let lead_min = lead
      end
      if t_next gt t_move
        let left = (t_next - t_move) * 1e9
        echo "frame end after the edge at $edge_ns ns: $&left ns of tracking after the DAC moves"
        if left lt track_min
          let track_min = left
        end
        let tracks = tracks + 1
      end
    end
    let returns = returns + 1
  else
    echo "frame end after the edge at $edge_ns ns: return not measured"
  end
end
if returns eq 9 and reset_lead gt -1e3
  echo "return_lead_ns = $&lead_min"
  echo "reset_lead_ns = $&reset_lead"
end
if tracks eq 8
  echo "track_after_return_ns = $&track_min"
end

* withhold the device voltages unless every frame ran as planned
if read ne 8 or wrong ne 0 or returns ne 9 or tracks ne 8 or reset_lead le -1e3
  set stress_void = "$&read codes read, $&wrong wrong, $&returns returns and $&tracks tracking times measured"
end
.endc

.include $ROOT/benches/stress_steps.spice

.end
