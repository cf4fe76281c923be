# cdac_driver: bit 7's test edge ahead of bit 8's decided edge

With one register per decision, bit 8's decided edge passes the three pMOS in series of its NOR3, while bit 7's test edge passes the nMOS stack of its OAI211, which is the faster of the two. At the edge that ends T2, bit 7 therefore rose on both arrays before bit 8 fell on one, and for a full-scale input the top plate that was already near the top rail rose by bit 7's step before it came down by bit 8's. With the comparator's reset kick on cin at the same time, cin reached 1.337 V at slow_cold (convert, the tenth sample at +459.5 LSB), and comp_input's reset switch MNR saw that from gate to drain, over the 1.32 V of input_gate. In the old frame the same row read 1.27 V at slow_cold.

## Fix

XMNT7, the test input's nMOS of bit 7, is 1 um wide instead of 3 um, so bit 7's test edge now trails bit 8's decided edge. Only the test edge passes that device, because the nMOS stack conducts only when t rises with p high. convert at slow_cold, run on a copy of the tree with this one change, gave input_gate 1.315 V instead of 1.337 V with the same nine codes, and boot_gate, the cascodes and soa unchanged. The settle bench at slow_cold, which reads the residue at every strobe, was run again on the change.

This is an attempt on input_gate at slow_cold, where the frame change had moved the figure. At fast_hot the row is set by join's overshoot from clock_gen (1.353 V) and this change does not reach it.
