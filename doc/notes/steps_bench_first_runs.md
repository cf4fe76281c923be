# Steps bench: stale terms, a capped lead and four runs without figures

The steps bench and the device-voltage terms of the convert and power benches were first drafted before cdac_driver and sar_ctrl gained the park lines. The committed term fragments had no term for the devices gated by park and park_b (MNK8, MPK8 and each bit's MNK and MPK), and the steps bench still placed sar_ctrl and both drivers with the old pin lists. The fragments were written again from the present netlists, and `make stress` fails whenever a committed fragment differs from what scripts/gen_stress.tcl writes. The generator also stops when a block of the sampling network has no device in the placement.

The frame-end measure kept the smallest lead of the DAC return over the start of tracking, but started that minimum at 1 ns, so the 2.6 ns lead of the new frame would have printed as 1 ns. The minimum now starts at 1 us.

Four runs at fast_hot and two at the crossings gave no figures:

| Run | Cause | Fix |
|---|---|---|
| fast_hot, ff_wcs | stopped at the 20 and 40 minute limits; the d_cosim view of sar_ctrl stalled ngspice with its 50 outputs on one port (the same deck without the logic ran in 11 minutes) | the view's outputs split into two ports of 25, in the d_cosim view |
| fast_hot, ff_wcs | a measure on the side whose bit 7 or bit 8 does not move found nothing, and signoff refuses a run with a failed measure | the return is found on the sum of both sides' plates, which always crosses |
| fast_hot | one more tracking time than the check expected, because the run ends after a tenth sampling edge | the check counts eight frame ends and keeps the reset apart |
| fast_hot, ss at 1.32 V | sar_ctrl was changed so that sample follows the clock in reset, and counting sampling edges then counted the edges in reset as frames | each frame end is searched from its own expected sampling edge, and the lead is taken from the last rise of sample before the DAC moves |

The bench's time limit is 40 minutes. It ran in about 13 minutes once the d_cosim view was fixed, with the machine fully loaded.
