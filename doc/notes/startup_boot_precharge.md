# First conversion after the supply ramp near mid-scale

The late-decision testbench (whole converter with the routed logic and the extracted comparator core, converter rig, slow_cold) first used the first frame after the supply ramp. With a DC input of 0 V differential on 0.6 V common mode, that frame read code 505, 7 LSB below the ideal code of 512, while the second frame of the same run read 511.

## Cause

Reset cleared sample_en, which holds sample high, so both bootstrap switches conducted from about 16 ns, early in the supply ramp, until the sampling edge of the first frame. The boot capacitor charges only while sample is low, so after the ramp it was empty and nothing boosted the switch gate. In a hand-run copy of the deck that saved the switch nodes, the gate of the P-side switch stood at 0.73 V for a 0.6 V input (ct and cb within 5 mV of each other), so the switch had about 0.13 V of gate drive at ss and -40 C. The top plates crept up from the ramp and were still far from the input at the sampling edge (40 ns).

| Node at the first sampling edge | Value |
|---|---|
| vinp, vinn | 0.600 V, 0.600 V |
| topp | 0.524 V |
| topn | 0.535 V |
| Sampled difference, topp - topn | -11 mV |

From the second frame on, the capacitor has charged during the hold phase and the switch tracks normally.

The startup row takes the first conversion of the convert testbench, whose input is -899 mV, not near mid-scale, so the row cannot see an error that is largest near the common mode, where the switches have the least gate drive without boost.

## Fix

The logic was changed so that reset sets sample_en instead of clearing it. In reset the sampling switches now follow the clock, conducting in each high phase, and the boot capacitors recharge in each low phase from power-up on. Two hand-run copies of the late-decision deck on the flow's netlist of the changed logic (comparator core and other cells as in the first run) read 511 in the first frame, with inputs of 0.82 mV and 1.08 mV, which lie within 1 LSB of the converter's own threshold between 511 and 512 (0.93 to 0.97 mV at slow_cold). The late-decision testbench still judges the second frame, and the startup row's testbench still takes its first conversion at -899 mV, where it was not run again for this note.
