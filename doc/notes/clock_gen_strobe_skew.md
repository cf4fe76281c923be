# clkc and clkcb skew from the NAND and NOR paths

clkcb comes from a NAND of the latched comp_en and the delayed clock, clkc from
the mirror NOR of their complements, each followed by two inverters. With the
NOR sized as a plain mirror of the NAND, clkc lagged clkcb by 36 ps on the
rising edge and 42 ps on the falling edge. Widening the NOR's series pMOS to
4 um moved only the rising edge and left 98 ps on the falling edge. Both were
seen in a hand-run deck of clock_gen alone (the 200 MHz clock through 50 ohm, enables from pulse
sources, outputs loaded with their wire estimates, tt).

The fix slows the NAND path instead. Its first inverter is 0.3/0.6 um, and the
NOR keeps 2 um series pMOS, which gives -4 to +4 ps at tt and within 3 ps at
slow_cold and fast_hot.
