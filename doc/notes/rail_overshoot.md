# Rail overshoot of sample, join and the switch drivers at fast_hot

Every device in comp_input and bootstrap_switch must keep its gate to source and gate to drain within 1.32 V (rows input_gate and boot_gate). At fast_hot the supply is itself 1.32 V, so a node that swings past a rail by even 1 mV fails the row. What is left above 1.32 V after the boost and turn-on fixes (see the notes on the comp_input gate stress, the join dip and the bootstrap turn-off stress) is a set of nodes that pass a rail by tens of mV at the clock edges. This is the third recorded attempt on input_gate.

## Deck

The deck is the convert bench cut short. It holds the whole converter at fast_hot (ff, 1.32 V, 85 C) with the bench's 20 ns supply ramp, its reset, and the first of its eight DC inputs (-0.9 of full scale), and runs to 170 ns. That takes in the sampling pulses that clock_gen sends every clock period while the logic is in reset, the first conversion with its sampling edge at 100.2 ns, and the second sampling edge at 160.2 ns. The deck prints the bench's term lists (the same terms as input_gate_v and boot_gate_v), the time of each term's peak, and the highest and lowest voltage of each internal node. Its figures match the full bench to within 0.2 mV (input_gate 1.356 V and boot_gate 1.368 V in both), because every peak falls at an edge that repeats in each frame.

## Where each node passes its rail

| Node | Past the rail | When | Cause |
|---|---|---|---|
| sample | 24 mV above vdd, 9 mV below vss | just before each edge | sample_b couples through the gate to drain capacitance of x20 (30 um) while the driver that holds sample is turning off |
| join | 29 mV above vdd, 10 mV below vss | as track rises, and as join rises | track's rise couples through x25p, then next to join, while the two series pull-ups hold join |
| comp_input sb | 35 mV above vdd, 36 mV below vss | sample edges | feedthrough of the sample edge through MPS and MNS (a 1 um MPS did not lower it, so part of it comes from elsewhere, not found) |
| comp_input jb | 17 mV above vdd, 11 mV below vss | join edges | feedthrough through MPJ and MNJ |
| comp_input g1 and g | 27 mV below vss | join rise | jb's fall couples through MN4 and MP11 while MN4 lets go, and g follows g1 through MN5, so MP3 sees 1.35 V from g to ct |
| comp_input cb | 80 mV below vss | join rise | the dip in the note on the join dip |
| bootstrap_switch sb | 36 mV above vdd, 40 mV below vss | sample edges | feedthrough through MPI and MNI |
| bootstrap_switch sbj | 48 mV above vdd, 66 mV below vss | sample edges | feedthrough through MPJ (1 um) while the long MNJ is still weak |
| bootstrap_switch g1 | 52 mV above vdd | sampling edge | sb's rise couples through MP11 and MN4 before MN4 discharges g1 |
| bootstrap_switch cb | 62 mV below vss | 50 ps after sample rises | turn-on, described in the note on the bootstrap turn-off stress |

Every one of these is feedthrough from an edge into a node whose driver is turning off or is weak at that moment. The peak scales with the edge's slope and with the holding device's resistance, and it does not fall to zero at any edge rate. With the supply at the device limit, the rows can only be met if no node in either block moves past a rail by more than a fraction of a mV.

## What was tried

Each variant was run in the deck above. The sampling edge is the fall of sample, and its time and the time at which bootstrap_switch's gate falls below 0.9 V were read from the second sampling edge.

| Variant | input_gate_v | boot_gate_v | sample high | join high | sbj high, low | Sample falls |
|---|---|---|---|---|---|---|
| Circuit before this attempt | 1.356 | 1.368 | 1.344 | 1.349 | 1.368, -0.066 | 160.212 ns |
| A: x20p 5 um, join's pull-ups swapped | 1.362 | 1.367 | 1.349 | 1.332 | 1.355, -0.072 | 160.194 ns |
| B: x20p 10 um, x20n 6 um, swap, comp_input MNJ 0.15 um | 1.363 | 1.367 | 1.347 | 1.332 | 1.367, -0.068 | 160.205 ns |
| C: x20p 10 um, swap, MNJ 0.15 um | 1.363 | 1.365 | 1.347 | 1.333 | 1.365, -0.070 | 160.204 ns |
| D: x20p 5 um, x20n 6 um, swap, MNJ 0.15 um, MPS 1 um | 1.361 | 1.364 | 1.347 | 1.333 | 1.356, -0.070 | 160.195 ns |
| E: x20p 5 um, swap, MNJ 0.15 um, MPS 1 um | 1.359 | 1.367 | 1.349 | 1.333 | 1.354, -0.072 | 160.195 ns |
| F: join's pull-ups swapped | 1.362 | 1.368 | 1.343 | 1.332 | 1.369, -0.066 | 160.217 ns |

A weaker x20p slows the rise of sample, which takes 12 mV off sbj and 3 mV off cb at turn-on. It also holds sample less firmly just before the sampling edge, so sample rises further past vdd there and falls faster, and sb in both blocks then goes further below vss. A weaker x20n slows the sampling edge but does not bring sb or sbj back. Neither change lowers boot_gate by more than 4 mV, and input_gate rises in every variant, so neither was kept. MNJ at 0.15 um and MPS at 1 um in comp_input moved jb, g1 and sb by 1 to 4 mV either way and were not kept either.

Swapping join's two series pull-ups was tried on its own as well (variant F). x26p, gated by track, then sits at vdd and x25p, gated by the delay line, next to join. The rise of track couples into the node between them instead of into join, and join's rise past vdd falls from 29 mV to 12 mV, which lowers the join terms of comp_input (MPJ, MNJ and MN9) from 1.349 V to 1.332 V. It also moves the start of tracking against join's fall while the logic is in reset, and comp_input's sb then rises 6 mV further past vdd at the rising edge of sample 23.1 ns into the run, so input_gate rises from 1.356 V to 1.362 V. It was not kept.

## Results

No device was changed, and clock_gen and comp_input are as they were before this attempt. The convert bench gave these figures with them (`signoff sim signoff/intrip.toml convert --corner fast_hot`):

| Figure | fast_hot |
|---|---|
| input_gate_v | 1.356 V |
| boot_gate_v | 1.368 V |
| join_gap_ns | 0.773 ns |
| max_error_lsb | 2 |

The convert bench was also run at fast_hot and at slow_cold with variant F and with a bootstrap_switch that had a larger boot capacitor and wider MN4 and MN5, from a separate change. At fast_hot it gave input_gate 1.362 V, boot_gate 1.375 V, join_gap 0.768 ns and max_error_lsb 2. At slow_cold it gave input_gate 1.268 V, boot_gate 1.200 V, join_gap 0.925 ns and max_error_lsb 1. The convert bench was not run at tt in this attempt, and comp_input's own bench was not run, because comp_input did not change.

## What is left

The overshoot is not closed. Both rows still miss at fast_hot, with best figures of 1.356 V (input_gate) and 1.364 V (boot_gate, variant D in the deck, 1.368 V for the circuit before this attempt). The worst terms are sb in comp_input and sbj, sb and cb in bootstrap_switch. To close them, no node may pass a rail at all. That needs each holding device to stay on until the coupling edge is over, or an edge slow enough for the holding device to take the charge, at every sampling and join edge. A 6 um x20n did not help (variants B and D), and a sampling edge slow enough for the holding devices was not tried, because it moves the sampling instant. A clamp does not help, because a diode or a diode-connected device conducts only some 0.3 V past a rail. sbj and g1 of bootstrap_switch are outside clock_gen and comp_input, and this attempt did not change them.
