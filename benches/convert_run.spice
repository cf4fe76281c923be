* convert run: a start-up input and eight DC inputs, codes, switch voltages and join gap

* inputs: differential steps between sampling instants, 50 ohm per side
* The first frame after reset takes ds, the centre of code 1021, so its near-rail side is
* 1.098 V, above the 1.08 V supply of the slow corners. The eight known inputs d0 to d7
* follow, d0 from 46.5 ns, after the first sampling edge and before the second.
.param lsb={2*vref/1024}
.param ds={509.5*lsb}
.param d0={-460.5*lsb} d1={-329.5*lsb} d2={-197.5*lsb} d3={-66.5*lsb}
.param d4={65.5*lsb} d5={196.5*lsb} d6={328.5*lsb} d7={459.5*lsb}
.param tstep=60n t0=50n
vinp0 inp0 0 pwl(0 {vcm+ds/2} 45.5n {vcm+ds/2} 46.5n {vcm+d0/2} {t0+tstep} {vcm+d0/2} {t0+tstep+1n} {vcm+d1/2} {t0+2*tstep} {vcm+d1/2} {t0+2*tstep+1n} {vcm+d2/2}
+ {t0+3*tstep} {vcm+d2/2} {t0+3*tstep+1n} {vcm+d3/2} {t0+4*tstep} {vcm+d3/2} {t0+4*tstep+1n} {vcm+d4/2}
+ {t0+5*tstep} {vcm+d4/2} {t0+5*tstep+1n} {vcm+d5/2} {t0+6*tstep} {vcm+d5/2} {t0+6*tstep+1n} {vcm+d6/2}
+ {t0+7*tstep} {vcm+d6/2} {t0+7*tstep+1n} {vcm+d7/2})
vinn0 inn0 0 pwl(0 {vcm-ds/2} 45.5n {vcm-ds/2} 46.5n {vcm-d0/2} {t0+tstep} {vcm-d0/2} {t0+tstep+1n} {vcm-d1/2} {t0+2*tstep} {vcm-d1/2} {t0+2*tstep+1n} {vcm-d2/2}
+ {t0+3*tstep} {vcm-d2/2} {t0+3*tstep+1n} {vcm-d3/2} {t0+4*tstep} {vcm-d3/2} {t0+4*tstep+1n} {vcm-d4/2}
+ {t0+5*tstep} {vcm-d4/2} {t0+5*tstep+1n} {vcm-d5/2} {t0+6*tstep} {vcm-d5/2} {t0+6*tstep+1n} {vcm-d6/2}
+ {t0+7*tstep} {vcm-d6/2} {t0+7*tstep+1n} {vcm-d7/2})
rinp inp0 vinp 50
rinn inn0 vinn 50

* converter
xadc vinp vinn vref vcm clk rst_n phi_t c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 sar_adc

.control
set num_threads=1
save v(vinp) v(vinn) v(rst_n) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(xadc.sample) v(xadc.join) v(xadc.clkc) v(xadc.q) v(clk) v(vdd) v(vref)
+ v(xadc.topp) v(xadc.topn) v(xadc.cinp) v(xadc.cinn)
+ v(xadc.bp8) v(xadc.bp7) v(xadc.bp6) v(xadc.bp5) v(xadc.bp4) v(xadc.bp3) v(xadc.bp2) v(xadc.bp1) v(xadc.bp0)
+ v(xadc.bn8) v(xadc.bn7) v(xadc.bn6) v(xadc.bn5) v(xadc.bn4) v(xadc.bn3) v(xadc.bn2) v(xadc.bn1) v(xadc.bn0)
tran 10p 600n 0 100p

* waveforms of the whole run for the conversion plot
wrdata convert_wave.txt v(clk) v(xadc.sample) v(xadc.join) v(xadc.clkc) v(xadc.topp) v(xadc.topn) v(xadc.cinp) v(xadc.cinn) v(xadc.q)

* one line per conversion: the input at its sampling edge and the code read 1 ns after valid
meas tran vdd_end find v(vdd) at=595n
let half = vdd_end/2

* While reset is low sample follows the clock, so edges are counted from the release of rst_n.
meas tran t_release when v(rst_n)=$&half rise=1

* gap from the sampling edge to join, second frame
meas tran tsample_edge when v(xadc.sample)=$&half fall=2 td=$&t_release
meas tran tjoin_edge when v(xadc.join)=$&half rise=1 td=$&tsample_edge
let join_gap = (tjoin_edge - tsample_edge) * 1e9
echo "join_gap_ns = $&join_gap"
foreach k 1 2 3 4 5 6 7 8 9
  meas tran tsample when v(xadc.sample)=$&half fall=$k td=$&t_release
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

* frame end before each sampling edge from the second on
* At the return bit 8 rises on the side where it was 0, so the sum of the two bit 8
* lines rises through 1.5 VREF, and bits 7 to 0, one high on either side for each bit,
* fall together, so the sum of those 16 lines falls through 7.5 VREF. The earlier of
* the two crossings after the falling edge of T11 is taken as the start of the return.
* The switches must conduct before it, and join must fall after that edge, which
* registers the last decision.
meas tran vref_end find v(vref) at=595n
let top_sum = v(xadc.bp8) + v(xadc.bn8)
let low_sum = v(xadc.bp7) + v(xadc.bp6) + v(xadc.bp5) + v(xadc.bp4) + v(xadc.bp3) + v(xadc.bp2) + v(xadc.bp1) + v(xadc.bp0)
+ + v(xadc.bn7) + v(xadc.bn6) + v(xadc.bn5) + v(xadc.bn4) + v(xadc.bn3) + v(xadc.bn2) + v(xadc.bn1) + v(xadc.bn0)
let top_level = 1.5 * vref_end
let low_level = 7.5 * vref_end
let lead_min = 100
let track_min = 100
let join_min = 10
let ends = 0
foreach k 2 3 4 5 6 7 8 9
  let t_prev = -1
  let t_edge = -1
  let t_t11 = -1
  let t_close = -1
  let t_join = -1
  let t_top = -1
  let t_low = -1
  meas tran t_prev when v(xadc.sample)=$&half fall=$k td=$&t_release
  let t_after = t_prev + 1n
  meas tran t_edge when v(xadc.sample)=$&half fall=1 td=$&t_after
  let t_from = t_prev + 49n
  meas tran t_t11 when v(clk)=$&half fall=1 td=$&t_from
  meas tran t_close when v(xadc.sample)=$&half rise=1 td=$&t_t11
  meas tran t_join when v(xadc.join)=$&half fall=1 td=$&t_t11
  meas tran t_top when top_sum=$&top_level rise=1 td=$&t_t11
  meas tran t_low when low_sum=$&low_level fall=1 td=$&t_t11
  let t_move = t_top
  if t_low lt t_move
    let t_move = t_low
  end
  if t_t11 gt t_prev and t_close gt t_t11 and t_join gt t_t11 and t_move gt t_t11 and t_move lt t_edge and t_edge gt t_close
    let lead = (t_move - t_close) * 1e9
    let track = (t_edge - t_move) * 1e9
    let join_after = (t_join - t_t11) * 1e9
    echo "frame end $k: join falls $&join_after ns after T11, switches close $&lead ns before the DAC moves, $&track ns of tracking left"
    if lead lt lead_min
      let lead_min = lead
    end
    if track lt track_min
      let track_min = track
    end
    if join_after lt join_min
      let join_min = join_after
    end
    let ends = ends + 1
  else
    echo "frame end $k: not measured"
  end
end
if ends eq 8
  echo "return_lead_ns = $&lead_min"
  echo "track_after_return_ns = $&track_min"
  echo "join_after_t11_ns = $&join_min"
end
.endc

.include $ROOT/benches/stress_converter.spice
