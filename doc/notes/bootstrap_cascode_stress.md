# Bootstrap gate-discharge cascode above 1.5 V

The gate of each bootstrapped switch is discharged through MN4 and a cascode MN5 whose gate sits at vdd. The first whole-converter run, `signoff sim signoff/intrip.toml convert --corner tt`, printed boot_cascode_vds_max_v = 1.65 and input_cascode_vds_max_v = 1.59, over the 1.5 V allowed across a channel.

Two causes showed up. While the switch is on, the node between the two devices (g1) floats and is only pulled up through MN5's subthreshold current. A small PMOS (MP11) now parks g1 at vdd while the switch is on, but the next tt run still printed 1.66 V. A hand-run deck of the switch alone (bootstrap_switch driving a 2.1 pF top plate from a 50 ohm source, sample from a pulse source, tt) put the peak 30 ps after the sampling edge: MN4 pulled g1 to ground faster than MN5 could discharge the boosted gate. With MN4 at 1 um and MN5 at 6 um, the same deck gives 1.42 V at tt, 1.47 V at slow_cold and 1.35 V at fast_hot. comp_input's series switch uses the same ratio.

## The crossing at ss, 1.32 V and -40 C

After the turn-off changes (see the note on the switch's turn-off stress), MN5 still saw 1.517 V in the hand-run deck and 1.514 V in the convert bench at the crossing of the slow, cold corner with the 1.32 V supply. The deck is the one described in that note: the switch alone drives a 2.1 pF top plate from a 50 ohm source, sample comes from a 100 ohm source with 30 ps edges, the input alternates between 0.15 V and 1.05 V, and the top plate is returned to vcm in each hold. A second deck ramps the input through the sampling edge to give the sampling instant and the pedestal.

At the 1.05 V edge, g starts at 2.25 V. MN4 pulls g1 from vdd to 0.52 V within 40 ps of sb rising, while g has only fallen to 2.13 V, so the peak of g minus g1 comes about 75 ps after sample falls. MN5 needs about 0.8 V from gate to source to carry MN4's current, because its source then sits 0.5 V above the substrate. A wider MN5 carries that current with less gate drive and holds g1 higher. Its larger drain adds to the capacitance on g, which lowers the boost and slows the edge, so the boot capacitor and MN4 were enlarged with it.

| Variant | MN5 at the crossing | Boost, slow_cold | Instant at 1.05 V less at 0.15 V, slow_cold | Kept |
|---|---|---|---|---|
| MN5 6 um, MN4 1 um, CB 15 um (before) | 1.517 V | 0.981 V | 227 ps | |
| MN5 8 um | 1.459 V | 0.971 V | 244 ps | no, the lower boost adds tracking lag |
| MN5 10 um | 1.442 V | 0.966 V | not run | no, same reason |
| MN5 12 um | 1.411 V | not run | not run | no, same reason |
| MN5 8 um, CB 16 um | 1.474 V | 0.983 V | 226 ps | no, the edge is 4 to 8 ps later and MSW's gate terms rise |
| MN5 8 um, CB 15.75 um, MN4 1.1 um | 1.471 V | 0.980 V | 228 ps | no, edge 3 ps later at slow_cold |
| MN5 9 um, CB 15.9 um, MN4 1.1 or 1.2 um | 1.455 to 1.457 V | 0.977 V | 232 to 233 ps | no |
| MN5 8 um, CB 15.75 um, MN4 1.3 um | 1.473 V | 0.980 V | 227 ps | yes |

The kept circuit in the hand-run deck, against the circuit before:

| Corner | MN5 before | MN5 now | Worst gate term before | Now | Instant spread before | Now | Pedestal spread before | Now |
|---|---|---|---|---|---|---|---|---|
| tt | 1.412 | 1.369 | 1.308 | 1.307 | 116 ps | 113 ps | 1.11 mV | 1.29 mV |
| slow_cold | 1.451 | 1.411 | 1.238 | 1.235 | 227 ps | 227 ps | 0.72 mV | 0.63 mV |
| fast_hot | 1.345 | 1.304 | 1.394 | 1.394 | 76 ps | 72 ps | 2.20 mV | 2.32 mV |
| sf | 1.414 | 1.380 | 1.312 | 1.313 | not run | not run | not run | not run |
| fs | 1.402 | 1.359 | 1.301 | 1.299 | not run | not run | not run | not run |
| ss, 1.32 V, -40 C | 1.517 | 1.473 | 1.418 | 1.418 | not run | not run | not run | not run |

The worst gate term is the largest gate to source or gate to drain of any device over the edges with the top plate starting from vcm, MSW included. It rose by 0.2 mV at sf and 0.1 mV at fast_hot. The sampling edge at 0.15 V is as early as before or earlier at every corner run (within 0.1 ps at slow_cold). The tracking error after a 1.05 V step at slow_cold is 19 uV (18 uV before). Several terms below the worst at their corner rose by up to 16 mV, mostly MN9 and MN10 gate to drain, which follow cb. At fast_hot, MN9's gate to drain went from 1.345 V to 1.356 V.

On the whole converter (`signoff sim signoff/intrip.toml convert`):

| Corner | boot_gate_v before | Now | boot_cascode_v before | Now | max_error_lsb |
|---|---|---|---|---|---|
| ss, 1.32 V, -40 C (`--corner slow_cold --at vdd=1.32`) | 1.392 | 1.390 | 1.514 | 1.474 | 1 |
| fast_hot | 1.368 | 1.375 | 1.345 | 1.304 | 2 |
| tt | 1.255 | 1.253 | 1.409 | 1.369 | 1 |

startup_error_lsb is 0 in every run. The tt run was made while clock_gen had the order of join's two series PMOS swapped, a trial that was later taken back. The crossing and fast_hot runs used the clock_gen that is in the tree. MN5 is within 1.5 V at the crossing and at every corner. At fast_hot, boot_gate_v rose by 7 mV, to 1.375 V, on sample minus cb (MN9 gate to source, terms 24 and 54). The larger boot capacitor and the extra charge on g deepen the dip of cb below vss at turn-on. That figure is worse than before, so this change alone does not meet the aim that no gate term may rise.

A 5 um MN1 was run in the hand-run deck only. It lowers MN9's gate to source at fast_hot from 1.382 V to 1.374 V and MN1's own from 1.394 V to 1.384 V, and the spread of the sampling instant and the pedestal come out at or below the circuit before at fast_hot, tt and slow_cold. MN5 then reaches 1.491 V at the crossing. It has not been run on the whole converter, so it is not in the circuit.
