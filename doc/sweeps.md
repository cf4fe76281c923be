# Runs outside CI

These runs are too long for CI or sit at corners that the locked rows do not name. Each is a make target, and each result below names the command that made it. Failures stay in the record.

## Offset, 300 mismatch samples

`make offset-300` runs the offset bench at tt with 300 fixed-seed mismatch samples on the extracted comparator core (comp_preamp, comp_latch and comp_outlatch from `make layout`). Run on 2026-12-25:

| Figure | Value |
|---|---|
| Sigma | 2.35 mV (limit 4 mV) |
| Mean | 1.30 mV |
| Smallest and largest sample | -5.83 mV and 9.23 mV |


The mean of 1.3 mV is the core's systematic offset at tt, about 0.7 LSB.

## Crossings of the ranges

`make crossings` runs each block's shortest bench at five crossings that the locked corners do not reach: ss transistors with bcs passives (ss_bcs, 1.08 V, -40 C) and ff transistors with wcs passives (ff_wcs, 1.32 V, 85 C), both defined in sweeps/sweeps.toml; fast and hot at the low supply (fast_hot at 1.08 V); slow at the hot end (slow_cold at 85 C); and slow and cold at the high supply (slow_cold at 1.32 V). The comparator benches simulate the extracted core. Run on 2026-12-25; the limits are the rows of signoff/intrip.limits.toml and the project's own rows of signoff/intrip.toml.

| Figure (limit) | ss_bcs | ff_wcs | ff, 1.08 V, 85 C | ss, 1.08 V, 85 C | ss, 1.32 V, -40 C |
|---|---|---|---|---|---|
| delay (1.8 ns) | 1.18 | 0.74 | 0.92 | 1.30 | 0.86 |
| screen_open_n (50 kohm) | 12.6 | 4.8 | 7.0 | 12.6 | 7.8 |
| screen_open_p (50 kohm) | 10.8 | 5.3 | 7.4 | 11.3 | 5.9 |
| top_parasitic (1 to 7 fF) | 6.75 | 6.70 | 6.70 | 6.77 | 6.75 |
| dac_settle (0.25 LSB) | 0.071 | 0.008 | 0.041 | 0.093 | 0.030 |
| input_ron (2000 ohm) | 1878 | 696 | 1144 | 1493 | 741 |
| input_settle (0.25 ns) | 0.177 | 0.130 | 0.128 | 0.209 | 0.204 |

Every figure in the table is met. A first pass of these benches ran while comp_input was still being changed and gave 2227 ohm for input_ron at ss_bcs, above its row. The comp_input rows and top_parasitic above were run again on the committed comp_input (series switch of 1.4 um with MN12) with the same commands; the delay, screen and dac_settle figures are from the first pass, whose comp_input had a 1.2 um series switch and no MN12.

The first pass of `make crossings` ran beside the full signoff run on a loaded machine, and convert timed out at its 20-minute limit at all five crossings. convert was then run again at each crossing alone:

| Figure (limit) | ss_bcs | ff_wcs | ff, 1.08 V, 85 C | ss, 1.08 V, 85 C | ss, 1.32 V, -40 C |
|---|---|---|---|---|---|
| convert, worst code error (2 LSB) | 1 | 2 | 2 | 1 | 1 |
| startup (2 LSB) | 0 | 0 | 0 | 0 | 0 |
| join_gap (0.5 ns) | 0.94 | 0.77 | 0.97 | 1.24 | 0.68 |
| boot_gate (1.32 V) | **1.33** | **1.63** | **1.34** | **1.35** | **1.65** |
| boot_cascode (1.5 V) | 1.45 | 1.40 | 1.32 | 1.42 | **1.56** |
| input_gate (1.32 V) | 1.27 | **1.36** | 1.21 | 1.23 | **1.49** |
| input_cascode (1.5 V) | 1.15 | 1.19 | 1.08 | 1.15 | 1.30 |

The converter converts within 2 LSB at every crossing. The device voltages miss where they miss at the locked corners, and worst at ss transistors with the high supply and the cold end, where the bootstrap cascode also passes its 1.5 V (1.56 V). These are on the pending list with the rows boot_gate, boot_cascode (crossing-boot-cascode) and input_gate; none was mended in this record. Later, bootstrap_switch's cascode was widened for this crossing (design note on the cascode stress), and the convert bench at ss, 1.32 V and -40 C (`signoff sim signoff/intrip.toml convert --corner slow_cold --at vdd=1.32`, 2026-12-25 near 08:45) gave 1.47 V on MN5, 1.39 V on the worst bootstrap_switch gate term, 1.48 V on comp_input and a code error of 1 LSB; the crossings were not run again as a whole.

## Screen frame at tt, sf and fs

`make screen-frame-corners` runs the screen_frame bench, whose CI row holds slow_cold alone, at tt, sf and fs: the whole converter with the extracted core and the d_cosim view of sar_ctrl, a load frame at 30 mV beyond full scale and then a screen frame, once with no open (from both states) and once each with a 50 kohm open in the n and in the p branch of the extracted comp_outlatch. The run of 2026-12-25 that ended at 07:50, on the circuits committed that morning (bootstrap_switch after its third attempt on the turn-on stress, before any later change to clock_gen, comp_input or bootstrap_switch), read:

| Corner | Good latch, loaded 1 then 0 | n branch open, loaded 1 | p branch open, loaded 0 | Wrong reads |
|---|---|---|---|---|
| tt | 1023, 1, 0, 0 | 1023, 0 | 0, 1 | 0 |
| sf | 1023, 1, 0, 0 | 1023, 0 | 0, 1 | 0 |
| fs | 1023, 1, 0, 0 | 1023, 0 | 0, 1 | 0 |

Each load frame read 1023 or 0, so every screen counted. The good latch returned the loaded state and each defective one the flipped state at all three corners.

## The converter with the routed logic at slow_cold

`make convert-synth-slow` runs the convert bench with sar_ctrl as the flow's routed netlist on sg13g2_stdcell transistors (its clock tree, and each net's routed wire capacitance) in place of the d_cosim view, at slow_cold. Earlier runs with the synthesised netlist did not finish in 70 and 90 minutes. The cause was ngspice's pivot threshold, which refused the diagonal pivots of nodes that only leakage holds at ss and -40 C and multiplied the matrix fill-in (design note on kit cell speed at slow_cold); with `.option pivtol=1e-20` in the deck, the run of 2026-12-25 from 07:38 to 07:56 finished in 18 minutes on one core.

| Conversion | Input (mV) | Code | Ideal code | Error (LSB) |
|---|---|---|---|---|
| 1, first after the supply ramp | -899.0 | 51 | 51 | 0 |
| 2 | -899.4 | 51 | 51 | 0 |
| 3 | -643.6 | 182 | 182 | 0 |
| 4 | -385.7 | 313 | 314 | 1 |
| 5 | -129.9 | 444 | 445 | 1 |
| 6 | 127.9 | 576 | 577 | 1 |
| 7 | 383.8 | 707 | 708 | 1 |
| 8 | 641.6 | 839 | 840 | 1 |
| 9 | 897.4 | 970 | 971 | 1 |

The code error is 1 LSB (the row's limit is 2 LSB), the first conversion's is 0, and the join gap is 0.95 ns. The device voltages of that run were 1.22 V (bootstrap_switch), 1.40 V (its cascode), 1.25 V (comp_input) and 1.14 V (its cascode). The circuits were those committed that morning, before any later change to clock_gen, comp_input or bootstrap_switch.
