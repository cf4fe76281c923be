* comparator clock-to-q delay

.include $ROOT/circuits/comparator.spice

.param vod = 10m
.param qstart = 0

* apply the supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* drive the comparator clocks with 50 ps edges
VCLK clksrc 0 PULSE(0 {vdd} 1n 50p 50p 2.45n 5n)
RCLK clksrc clkc 100
VCLKB clkbsrc 0 PULSE({vdd} 0 1n 50p 50p 2.45n 5n)
RCLKB clkbsrc clkcb 100
VPHI phisrc 0 {vdd}
RPHI phisrc phi_t 1k

* feed the inputs through the top plates and the series switches
* The 10 kohm sources leave the top plates close to floating over a decision (21 ns), as in the converter.
VINP srcp 0 {vcm + vod/2}
RSRCP srcp topp 10k
CTOPP topp 0 2.1p
RJOINP topp inp 1.3k
VINN srcn 0 {vcm - vod/2}
RSRCN srcn topn 10k
CTOPN topn 0 2.1p
RJOINN topn inn 1.3k

XCMP inp inn clkc clkcb phi_t q qb vdd vss comparator

* load q and qb with kit buffers
XLQ qload q vdd vss sg13g2_buf_1
XLQB qbload qb vdd vss sg13g2_buf_1

* store the opposite state, so q must change
.ic v(q)={qstart} v(qb)={vdd - qstart}

.csparam half = {vdd/2}
.csparam full = {vdd}
.csparam high = {0.8*vdd}
.csparam low = {0.2*vdd}

.control
setplot const
let broken = 0
let worst = 0
let run = 0

* run q rising at +10 mV, then q falling at -10 mV
while run lt 2
  if run = 1
    alterparam vod = -10m
    alterparam qstart = $&full
    reset
  end
  tran 1p 3.4n
  meas tran t_clock when v(clkc)=$&half rise=1
  meas tran q_before find v(q) at=1n
  meas tran q_after find v(q) at=3.4n
  if run = 0
    meas tran t_q when v(q)=$&half rise=1
  else
    meas tran t_q when v(q)=$&half fall=1
  end
  let t_cq = t_q - t_clock
  set t_value = "$&t_cq"
  set q_first = "$&q_before"
  set q_last = "$&q_after"
  setplot const
  destroy all

  * check the stored and the new state
  let first = $q_first
  let last = $q_last
  echo "delay run $&run: q $q_first V before, $q_last V after, $t_value s"
  if run = 0 and (first gt low or last lt high)
    echo "delay: q did not rise"
    let broken = 1
  end
  if run = 1 and (first lt high or last gt low)
    echo "delay: q did not fall"
    let broken = 1
  end
  let t_run = $t_value
  if t_run gt worst
    let worst = t_run
  end
  let run = run + 1
end

if broken = 0 and worst gt 0
  let tcq = worst*1e9
  echo "tcq_ns = $&tcq"
end
.endc

.end
