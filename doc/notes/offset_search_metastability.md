# Offset search and metastability

## Failure

The binary search in benches/offset.sp first read q 1.7 ns after the clkc edge and voided the run whenever q and qb were not both resolved. In the hand-run offset deck at tt, mismatch seed 5, step 11 probed 50 uV from the threshold. The latch sat balanced near 0.52 V for over 1 ns because its regeneration time constant is about 130 ps with the large PMOS pair, and the run printed no figure.

## Fix

q is now read 2.3 ns after the clkc edge, which is the deadline at which sar_ctrl registers it. An unresolved decision inside the halving steps is taken as metastability at the threshold and counted as the upper side, since the threshold then lies within the step. The two end probes (-25.6 mV and +25.6 mV) and the two confirmation probes 0.2 mV either side of the result must still resolve to the expected side, so a latch that never writes still voids the run.
