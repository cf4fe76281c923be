* comparator input offset search

.include $ROOT/circuits/comparator.spice

.param vdiff = 0

* apply the supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* drive the comparator clocks with 50 ps edges
* q is read 2.3 ns after the clkc edge, the deadline at which sar_ctrl registers it.
VCLK clksrc 0 PULSE(0 {vdd} 0.5n 50p 50p 2.45n 5n)
RCLK clksrc clkc 100
VCLKB clkbsrc 0 PULSE({vdd} 0 0.5n 50p 50p 2.45n 5n)
RCLKB clkbsrc clkcb 100
VPHI phisrc 0 {vdd}
RPHI phisrc phi_t 1k

* feed the inputs through the top plates and the series switches
* The 10 kohm sources leave the top plates close to floating over a decision (21 ns), as in the converter.
VINP srcp 0 {vcm + vdiff/2}
RSRCP srcp topp 10k
CTOPP topp 0 2.1p
RJOINP topp inp 1.3k
VINN srcn 0 {vcm - vdiff/2}
RSRCN srcn topn 10k
CTOPN topn 0 2.1p
RJOINN topn inn 1.3k

XCMP inp inn clkc clkcb phi_t q qb vdd vss comparator

* load q and qb with kit buffers
XLQ qload q vdd vss sg13g2_buf_1
XLQB qbload qb vdd vss sg13g2_buf_1

.csparam high = {0.8*vdd}
.csparam low = {0.2*vdd}

.control
* keep the search state in the const plot, since every tran opens a new one
setplot const
let lo = -25.6e-3
let hi = 25.6e-3
let threshold = 0
let probe = 0
let step = 0
let broken = 0

* probe both ends, halve ten times (0.05 mV), then confirm 0.2 mV either side
while step lt 14 and broken = 0
  if step = 0
    let probe = lo
  end
  if step = 1
    let probe = hi
  end
  if step gt 1 and step lt 12
    let probe = (lo + hi)/2
  end
  if step = 12
    let threshold = (lo + hi)/2
    let probe = threshold - 0.2e-3
  end
  if step = 13
    let probe = threshold + 0.2e-3
  end

  alterparam vdiff = $&probe
  reset
  * The 2 ps print step would also cap the time step; 20 ps leaves the step to the error
  * control (design note on the CI time)
  tran 2p 2.8n 0 20p
  meas tran q_end find v(q) at=2.8n
  meas tran qb_end find v(qb) at=2.8n
  set q_level = "$&q_end"
  set qb_level = "$&qb_end"
  setplot const
  destroy all

  * classify the decision, 1, 0 or unresolved
  let decision = -1
  if $q_level gt high and $qb_level lt low
    let decision = 1
  end
  if $q_level lt low and $qb_level gt high
    let decision = 0
  end
  echo "offset step $&step: vdiff $&probe V, q $q_level V, decision $&decision"

  * a tie inside the search is metastability at the threshold, elsewhere a fault
  if decision lt 0 and step gt 1 and step lt 12
    echo "offset: q unresolved at $&probe V, taken as the threshold side"
    let decision = 1
  end
  if decision lt 0
    echo "offset: q unresolved at $&probe V"
    let broken = 1
  end

  * ends and confirmations must give the expected side
  if (step = 0 or step = 12) and decision = 1
    echo "offset: q is 1 at $&probe V, below the threshold"
    let broken = 1
  end
  if (step = 1 or step = 13) and decision = 0
    echo "offset: q is 0 at $&probe V, above the threshold"
    let broken = 1
  end
  if step gt 1 and step lt 12 and decision = 1
    let hi = probe
  end
  if step gt 1 and step lt 12 and decision = 0
    let lo = probe
  end
  let step = step + 1
end

if broken = 0 and step = 14
  let offset = threshold*1e3
  echo "offset_mv = $&offset"
end
.endc

.end
