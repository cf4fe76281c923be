# Runs outside CI

These runs are too long for CI or sit at corners that the locked rows do not name. Each is a make target, and each result below names the command that made it. Failures stay in the record.

All of them were run before the changes of the design note on the CI time. Since then the offset search takes a 20 ps step cap, the settle and screen_frame decks keep ngspice's analog trtol, and the model's sampler deck takes a 100 ps step cap; the offset, crossings and screen frame runs below were made with the earlier decks and have not been run again.

The crossings and the routed-logic converter below also predate the first frame's input at the centre of code 1021 and the change of the first frame after reset (design note on the first frame after reset); their startup figures are of a first input at -899 mV with rst_n released three clock periods after the supply ramp.

## First frame after reset at ss, 1.08 V and 85 C

`make first-frame-ss-hot` runs the convert bench with slow_cold's models and supply at 85 C (`signoff sim signoff/intrip.toml convert --corner slow_cold --at temp=85`): the whole converter on transistors, the first frame after reset at the centre of code 1021 with rst_n released two clock periods after the supply ramp, then the eight known inputs. Runs of 2026-12-26, with the logic before and after the change of the first frame after reset; the run after it also has comp_input's series NMOS in cin's VCM reset (design note on comp_input's VCM reset NMOS).

| Figure (limit) | Before, started 06:34 | After, started 08:24 |
|---|---|---|
| First code, input at the sampling edge | 1018 at 994.30 mV | 1020 at 995.16 mV |
| startup (2 LSB) | **3** | 1 |
| convert, worst code error of the eight (2 LSB) | 1 | 1 |
| join_gap (0.5 ns) | -58.8, not a gap: that bench counted join's rises from the release | 1.24 |
| boot_gate (1.32 V) | 1.19 | 1.19 |
| input_gate (1.32 V) | 1.31 | 1.28 |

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

## Late decisions at slow_cold

Each decision of sar_ctrl is held in one register, which drives the N array's driver directly and the P array's through an inverter, and which also loads the code. `make late-decision` runs the late_decision bench of sweeps/sweeps.toml at slow_cold (ss, 1.08 V, -40 C) to show that a first decision which resolves at its capture edge is still taken one way by both arrays and by the code. The bench simulates the whole converter on the converter rig, with sar_ctrl as the flow's routed netlist on sg13g2_stdcell transistors and the comparator core extracted (comp_preamp, comp_latch and comp_outlatch from `make layout`).

The input is a DC differential voltage on the 0.6 V common mode, 50 ohm per side. The second frame after reset is judged, because the first samples with empty boot capacitors (design note on the first conversion after the supply ramp). In T0 of the second frame, while no strobe can write it, a testbench switch (ideal, open from 97 ns on) presets q to the state opposite to the expected decision and then opens, so that the first decision (bit 8) moves q. The falling clock edge at the end of T2 captures bit 8.

The bench first finds the trip point of bit 8 for each preset, from runs that stop after T2. It reads which latch output rises first and when, and narrows a bracket of ±4 mV over five steps by interpolating on the latch time, which grows by about 0.17 ns for each e-fold less overdrive. It then simulates whole frames at 1 mV, 100, 30, 10 and 3 uV above the trip point with q preset low, and below it with q preset high. Each frame gives the following.

| Result | How it is read |
|---|---|
| q edge from capture | q's edge in T2 against the capture edge, both at half supply at the sar_ctrl pins |
| bp8, bn8 | Bit 8 on the P and N plates 2.4 ns after the capture edge, against vref/2 |
| Split steps | Decided bits at the same level on both plates, counted at the end of every step from T3 to T11, plus one if the code's top bit differs from bn8 |
| Code | Read 1 ns after valid |
| Ideal | 512 if the N array took a 1, 511 otherwise |

The deck runs at reltol=1e-3 and pivtol=1e-20, as the convert_synth deck does, and its voltage and current tolerances were not tightened. Both searches were monotonic down to their last point, and the latch time kept growing toward the trip point, so the simulation resolves decisions down to a few microvolts.

The run of 2026-12-25 from 12:20 to 13:24 (the target's `signoff sim` command on the netlists already built, 64 minutes, two ngspice runs at a time on a shared machine) found the trip point at 932.24 uV with q preset low (the last search input, at which the latch had not resolved by the end of T2, inside a bracket of 931.82 to 938.41 uV) and at 970.69 uV with q preset high (bracket 970.51 to 976.30 uV). The preset moves the trip point by 38 uV, because the output latch's state changes the load on the latch outputs.

| Overdrive (uV) | q edge from capture (ps) | bp8 | bn8 | Split steps | Code | Ideal | Error (LSB) |
|---|---|---|---|---|---|---|---|
| +1000 | -314 | 0 | 1 | 0 | 512 | 512 | 0 |
| -1000 | -237 | 1 | 0 | 0 | 511 | 511 | 0 |
| +100 | 125 | 1 | 0 | 0 | 511 | 511 | 0 |
| -100 | 192 | 0 | 1 | 0 | 512 | 512 | 0 |
| +30 | 378 | 1 | 0 | 0 | 511 | 511 | 0 |
| -30 | 445 | 0 | 1 | 0 | 512 | 512 | 0 |
| +10 | 606 | 1 | 0 | 0 | 511 | 511 | 0 |
| -10 | 667 | 0 | 1 | 0 | 512 | 512 | 0 |
| +3 | 1007 | 1 | 0 | 0 | 511 | 511 | 0 |
| -3 | 1001 | 0 | 1 | 0 | 512 | 512 | 0 |

No frame split and every code is its decision's ideal code. At 1 mV, q moves before the capture edge and the register takes the comparator's decision. From 100 uV down, q moves after it and the register keeps q's previous state, which is the other decision, and the rest of the conversion then settles on 511 or 512. This is within 1 LSB of the input's own ideal code, because the input lies within 1 LSB of bit 8's threshold. In the frame at +100 uV the register's data input rose 40 ps before the register's own clock (both at half supply at the register), and the register still held 0, with decision8 and decision_b8 within 10 mV of their rails. q moves as late as 1.0 ns after the capture edge at 3 uV, after the strobe has ended, and the next decision at the end of T3 is not disturbed.

The run used the flow's netlist of sar_ctrl as it stood at 12:20, in which reset held sample_en low, and the cells of that time, before a later change to bootstrap_switch. The logic was then changed to set sample_en in reset and routed again. In that routing the select in front of the bit-8 register takes q behind the buffer on the q pin, so q reaches the register's data input 0.36 to 0.38 ns after the pin, where it took 0.19 ns before. `make late-decision` was not run again on the new netlist. Hand-run copies of the bench's deck on it, at 150 and 200 uV from the trip points above, gave the following (the comparator core and the other cells as in the run above).

| Overdrive (uV) | q edge from capture (ps) | bp8 | bn8 | Split steps | Code | Ideal | Error (LSB) |
|---|---|---|---|---|---|---|---|
| +150 | 50 | 1 | 0 | 0 | 511 | 511 | 0 |
| -150 | 81 | 0 | 1 | 0 | 512 | 512 | 0 |
| +200 | -6 | 1 | 0 | 0 | 511 | 511 | 0 |
| -200 | 33 | 0 | 1 | 0 | 512 | 512 | 0 |

None of these frames split either. At +200 uV q moved 6 ps before the capture edge at the pins, but its edge reached the register's data input 9 ps after the register's own clock, and the register held 0, with decision8 and decision_b8 again within 10 mV of their rails. No frame drove the register into its metastable window. On the new netlist that window lies above 200 uV, and reaching it would take an overdrive set to about 1 %.

## Step crossings

The steps bench holds the sampling network of sar_adc on its own: both bootstrap switches, both capacitor arrays with their drivers, both comp_input blocks and clock_gen, with the d_cosim view of sar_ctrl driving the DAC lines and a forced decision line in place of the comparator, which is held in reset. Its inputs alternate between plus and minus full scale, each step 5.5 ns after a sampling edge, so the open switch holds one full scale while its input moves to the other. Two frames convert an input 30 mV beyond minus full scale, as a screen load does, and a reset comes in the third period of a conversion, 2.5 ns after a full-scale step. The bench prints the largest gate and channel voltage of every MOS device in those blocks, and also the frame end: the lead of the DAC return over the start of tracking (return_lead_ns), the same lead for the reset (reset_lead_ns), and the tracking left after the return starts (track_after_return_ns, which must be at least 6.6 ns).

CI runs the bench at fast_hot. `make steps-crossings` runs it at ff_wcs and at ss with 1.32 V and -40 C. The fast_hot column is the CI run of commit bebc871 (the datasheet names it), and the two crossings are the two commands of `make steps-crossings`, run side by side on the same commit the same afternoon.

| Figure (limit) | fast_hot | ff_wcs | ss, 1.32 V, -40 C |
|---|---|---|---|
| steps_boot_gate (1.32 V) | **1.414** | **1.452** | **1.460** |
| steps_input_gate (1.32 V) | **1.359** | **1.357** | **1.481** |
| steps_boot_cascode (1.5 V) | 1.361 | 1.386 | **1.525** |
| steps_soa (1.6 V) | 1.573 | 1.585 | **1.667** |
| return_lead_ns | 2.59 | 2.60 | 2.58 |
| reset_lead_ns | 0.21 | 0.24 | 0.22 |
| track_after_return_ns (6.6 ns) | 7.05 | 7.03 | 6.90 |

Every code was right in the three runs. At fast_hot the largest bootstrap_switch term is the switch's own gate to drain (MSW of the n side, 1.41 V), and the largest comp_input terms are MN10 gate to source and MSW gate to drain (1.36 V). The top plates are driven past the rails while the switches track, because the DAC returns under them: with the input 30 mV beyond full scale, one top plate went 0.23 V below ground and the other 40 mV above the 1.32 V supply at fast_hot. The largest term of all at fast_hot and ff_wcs is the gate to drain of cdac_driver's bit 4 output devices (1.57 V and 1.59 V), whose plate line is kicked past the rails by the larger bits' steps through the array. At ss with 1.32 V every row misses: MSW gate to drain on the n side (1.46 V), comp_input's MN9 gate to source (1.48 V), the bootstrap cascode MN5 (1.52 V), and clock_gen's x36n from drain to source (1.67 V) and cdac_driver's MPP3 to MPP5 (1.63 V) are past the kit's 1.6 V. These crossings are not CI rows. The misses at ss with 1.32 V and -40 C stand on the pending list as steps-crossing-ss.

reset_lead_ns is the time from sample's rise to the DAC's first move after the reset in mid-conversion. park rises on the same rising edge that makes the switches conduct in reset, so that lead is about 0.2 ns, against 2.6 ns at every frame end.
