# intrip datasheet

intrip is a 10-bit differential successive-approximation ADC for the baseband of a low-IF receiver on IHP SG13G2. It converts at 16.67 MS/s from a 200 MHz clock, twelve clock periods a conversion, from a supply of 1.08 to 1.32 V over -40 to 85 C. The input is sampled on the top plates of two binary-weighted arrays of 4 fF cap_cmim units by bootstrapped NMOS switches, a double-tail dynamic comparator with a static output latch takes the ten decisions, and the SAR logic (sar_ctrl) is synthesised onto sg13g2_stdcell. The comparator's output latch carries a one-pin screen (phi_t) for resistive opens in its clocked feedback inverter, after the testable latch of "Design-for-Test Techniques for Opens in Undetected Branches in CMOS Latches and Flip-Flops" (Zenteno Ramirez, Espinosa, Champac, IEEE Transactions on VLSI Systems, 2007), section III.A.

The reference (VREF, 1.0 V), the input common mode (VCM, 0.6 V) and the clock come from the board. The full scale is 2 Vpp differential, one LSB is 1.953 mV, and the ideal code of a differential input Vd is floor(Vd / LSB) + 512, clipped to 0 and 1023.

Every figure below comes from "the CI run": the clean-clone `bash .ci/run` of 2026-12-26 (08:44 to 09:19, 34 minutes 24 seconds on 8 cores, commit d82e915), in which `signoff run signoff/core.toml` ended SIGNOFF PASS and `signoff run signoff/intrip.toml` ended SIGNOFF OPEN, with 31 of its 36 rows met, the five misses on the pending list and all four planted faults caught. Only SIGNOFF PASS is signed off. Runs outside CI are named where they are used and recorded in doc/sweeps.md.

| Figure | Value |
|---|---|
| Resolution | 10 bits |
| Conversion rate | 16.67 MS/s from a 200 MHz clock |
| SNDR, -1 dBFS at 8.317 MHz, model | 58.9 to 59.5 dB (ENOB 9.49 to 9.59) |
| Power from VDD and VREF, tt | 631.8 uW |
| Walden figure of merit, tt | 51 fJ per conversion step |
| Code error, eight inputs, every corner | 1 to 2 LSB |
| Comparator offset sigma, extracted core | 2.03 mV (40 samples), 2.35 mV (300 samples, `make offset-300`, with the search's earlier 2 ps step cap) |
| Smallest open detected by the screen | 4.8 to 12.6 kohm (limit 50 kohm) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, 2 Vpp full scale around VCM |
| vref | in | DAC reference, 1.0 V |
| vcm | in | Input common mode, 0.6 V |
| clk | in | 200 MHz clock |
| rst_n | in | Asynchronous reset, active low. Hold it low across at least one rising clock edge. The first rising edge after its release starts T0 of the first frame, which tracks without a break to the falling edge of T1 and converts; near full scale its code is as close to the ideal as a later frame's (startup row) |
| phi_t | in | Screen activation, active low, high in normal operation |
| code[9:0] | out | Conversion result, loaded on the falling edge of T11 and held for a frame. Read it while valid is high |
| valid | out | High for the T0 period that follows each conversion or screen |
| vdd, vss | supply | 1.08 to 1.32 V |

## Frame

A frame is twelve clock periods, T0 to T11.

| Period | Action |
|---|---|
| First rising edge after rst_n rises | T0 of the first frame. The plates track from this edge, with the DAC parked at the reset code |
| Falling edge of T11 of the previous frame | The last decision is registered, join falls, and then the sampling switches close onto the top plates near VCM. The DAC keeps the final code |
| Rising edge of T0 | The DAC returns to the reset code while the plates track (park, about 0.7 ns after the edge) |
| T0 | valid is high for the previous frame's code |
| Falling edge of T1 | Sample. The sampling switches and the VCM reset open, set by clock_gen from the clock |
| About 0.8 ns later | join connects the comparator inputs to the top plates |
| T2 to T11, high phase | Decisions 1 to 10. The comparator is strobed 0.4 ns after the rising edge and the output latch holds its result |
| T2 to T10, falling edge | sar_ctrl registers the decision and steps the DAC |
| Falling edge of T11 | The last decision completes the code, which is loaded |

The plates track for two clock periods, 10 ns, and at least 6.6 ns of that is left after the DAC has started to return. In a screen frame the switches keep tracking and no sample is taken. While rst_n is low the comparator is off and the sampling switches follow the clock: they conduct in each high phase, and the boot capacitors recharge in each low phase. The DAC registers clear on the first falling clock edge after a rising edge in reset. The first frame after reset tracks for 7.5 ns without a break, from its T0 to the falling edge of T1, as long as a normal frame tracks after its DAC return.

## Screen

A screen takes two frames, and needs no pin besides phi_t.

1. Load frame. Convert an input at least 30 mV beyond full scale (for example Vd = +1.03 V). Every decision is then the same, so the output latch is left holding 1, and code must read 1023. From Vd = -1.03 V the latch holds 0 and code must read 0. Any other code voids the screen.
2. Screen frame. Drive phi_t low for exactly one clock period, from the rising edge of T0 to the rising edge of T1 of the next frame, synchronous to clk. sar_ctrl samples phi_t on the falling edge of T0, keeps the comparator off for that frame, registers the latch's state on the falling edge of T1, and returns it as code[0], with code[9:1] at zero, in the code that valid marks at the next T0.

A good part returns the loaded state (code 1 after 1023, code 0 after 0). A part with an open in the branch of the clocked feedback inverter that holds the storage node returns the flipped state. From 1 the screen tests the n branch, from 0 the p branch, so a full screen is four frames.

While phi_t is low, a transmission gate holds the state that the latch had before the pulse, and that state turns on the one test transistor that fights the branch now holding the storage node (MTP from vdd against the n branch when q is 1, MTN to vss against the p branch when q is 0). The test transistors are sized against the branches, so that a 50 kohm open flips the latch within the 5 ns pulse while a good latch holds at every corner and mismatch sample.

phi_t is read only on the falling edge of T0. A pulse at any other time never reaches the logic, and the conversion in progress and the next one are unaffected. The logic bench runs a pulse in each of T1 to T11. On the analog side the pulse then fights the output latch while it holds; a good latch holds against it, and a write of the next decision overrides it.

## Characteristics

| Row | Limit | Figure | Where | Status | From | Run |
|---|---|---|---|---|---|---|
| Eight known inputs, worst code error, typical corner | at most 2 LSB | 1 LSB | tt | met | schematic, extracted core | the CI run |
| Eight known inputs, worst code error, no mismatch | at most 2 LSB | 1 to 2 LSB | tt, slow_cold, fast_hot, sf, fs | met | schematic, extracted core | the CI run |
| First conversion after the supply ramp, code error | at most 2 LSB | 1 to 2 LSB | tt, slow_cold, fast_hot, sf, fs | met | schematic, extracted core | the CI run |
| Comparator input offset sigma, untrimmed | at most 4 mV | 2.03 mV | tt, sigma of 40 samples | met | extracted core | the CI run |
| Clock to static-latch output, 10 mV overdrive, 0.6 V common mode | at most 1.8 ns | 0.743 to 1.18 ns | tt, slow_cold, fast_hot, sf, fs | met | extracted core | the CI run |
| Comparator input-referred noise, an estimate from .noise | at most 0.6 mV (stretch) | 0.177 to 0.32 mV | tt, slow_cold, fast_hot, sf, fs | stretch, met | extracted core, .noise estimate | the CI run |
| Smallest open in the nMOS branch that a 5 ns pulse flips | at most 50 kohm | 4.78 to 12.6 kohm | tt, slow_cold, fast_hot, sf, fs | met | extracted comp_outlatch | the CI run |
| Smallest open in the pMOS branch that a 5 ns pulse flips | at most 50 kohm | 5.33 to 10.8 kohm | tt, slow_cold, fast_hot, sf, fs | met | extracted comp_outlatch | the CI run |
| Defect-free latch keeps both states through a 5 ns pulse | at least 1 | 1 | tt, slow_cold, fast_hot, sf, fs, 150 samples | met | extracted comp_outlatch | the CI run |
| A 20 kohm open in the nMOS branch is detected | at most 20 kohm (stretch) | 4.78 to 12.6 kohm | tt, slow_cold, fast_hot, sf, fs | stretch, met | extracted comp_outlatch | the CI run |
| A 20 kohm open in the pMOS branch is detected | at most 20 kohm (stretch) | 5.33 to 10.8 kohm | tt, slow_cold, fast_hot, sf, fs | stretch, met | extracted comp_outlatch | the CI run |
| Supply and reference power at 16.7 MS/s, logic as kit cells | at most 650 uW | 632 uW | tt | met | schematic, extracted core, routed logic on kit cells | the CI run |
| SNDR at -1 dBFS near Nyquist, model with this corner's transistor parameters | at least 54 dB | 58.9 to 59.5 dB | tt, slow_cold, fast_hot, sf, fs | met | model, parameters from the schematic sampler and the extracted core | the CI run |
| Model comparator delay against overdrive, worst error against the transistors | at most 15 % | 4.92 to 8.57 % | tt, slow_cold, fast_hot, sf, fs | met | model against the extracted core | the CI run |
| Self-checking bench of sar_ctrl around the behavioural converter | at most 0 | 0 | tt | met | RTL around the ideal model | the CI run |
| Outputs that stay unknown after reset in Icarus | at most 0 | 0 | tt | met | RTL | the CI run |
| Worst setup slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.002 ns | tt | met | routed logic | the CI run |
| Worst hold slack at the slow and fast corners, 5 % derate | at least 0 ns | 0.0685 ns | tt | met | routed logic | the CI run |
| Violations left after detailed routing | at most 0 | 0 | tt | met | routed logic | the CI run |
| Largest gate to source, gate to drain or drain to source voltage of any device in bootstrap_switch, cdac_driver, comp_input and clock_gen, against the kit model's VGS_MAX, VGD_MAX and VDS_MAX | at most 1.6 V | 1.57 V | fast_hot | met | schematic, d_cosim view of sar_ctrl | the CI run |
| Largest gate to source or drain voltage of any device in bootstrap_switch, full-scale steps, screen loads and a reset in mid-conversion | at most 1.32 V | 1.41 V | fast_hot | **missed** at fast_hot | schematic, d_cosim view of sar_ctrl | the CI run |
| Largest gate to source or drain voltage of any device in comp_input, full-scale steps, screen loads and a reset in mid-conversion | at most 1.32 V | 1.36 V | fast_hot | **missed** at fast_hot | schematic, d_cosim view of sar_ctrl | the CI run |
| Drain to source voltage of the bootstrap_switch cascode, full-scale steps, screen loads and a reset | at most 1.5 V | 1.36 V | fast_hot | met | schematic, d_cosim view of sar_ctrl | the CI run |
| Whole converter, load frame then screen frame: a 50 kohm open in either branch reads the flipped state, the good latch the loaded one | at most 0 | 0 | slow_cold | met | schematic, extracted core, 50 kohm opens in the extracted comp_outlatch | the CI run |
| Routed sar_ctrl on kit cells, the clock edge at the pin (falling for a decision, rising for park) to the last DAC pin edge | at most 0.9 ns | 0.34 to 0.753 ns | tt, slow_cold, fast_hot, sf, fs | met | routed logic on kit cells | the CI run |
| Comparator input at each strobe against its settled value, DAC steps at the logic's own timing | at most 0.25 LSB | 0.0191 to 0.103 LSB | tt, slow_cold, fast_hot, sf, fs | met | schematic, extracted core as load | the CI run |
| Top-plate capacitance outside the array, the extra unit, 4 fF within 3 fF | at least 1 fF, at most 7 fF | 6.7 to 6.75 fF | tt, slow_cold, fast_hot, sf, fs | met | schematic | the CI run |
| join rises at least 0.5 ns after the sampling edge | at least 0.5 ns | 0.772 to 0.94 ns | tt, slow_cold, fast_hot, sf, fs | met | schematic, extracted core | the CI run |
| The d_cosim view of sar_ctrl, the same path, as the converter benches simulate it | at most 0.9 ns | 0.411 to 0.861 ns | tt, slow_cold, fast_hot, sf, fs | met | d_cosim view on kit cells | the CI run |
| Largest gate to source or drain voltage of any device in bootstrap_switch | at most 1.32 V | 1.21 to 1.4 V | tt, slow_cold, fast_hot, sf, fs | **missed** at fast_hot | schematic, extracted core | the CI run |
| Largest drain to source voltage of the bootstrap_switch cascode | at most 1.5 V | 1.34 to 1.43 V | tt, slow_cold, fast_hot, sf, fs | met | schematic, extracted core | the CI run |
| Largest gate to source or drain voltage of any device in comp_input | at most 1.32 V | 1.28 to 1.36 V | tt, slow_cold, fast_hot, sf, fs | **missed** at fast_hot | schematic, extracted core | the CI run |
| Largest drain to source voltage of the comp_input cascode | at most 1.5 V | 1.18 to 1.24 V | tt, slow_cold, fast_hot, sf, fs | met | schematic, extracted core | the CI run |
| comp_input series switch at 0.6 V, so that R times cin's 50 fF stays at 0.1 ns | at most 2000 ohm | 742 to 1609 ohm | tt, slow_cold, fast_hot, sf, fs | met | schematic | the CI run |
| A 1 LSB top-plate step settles into cin within 0.1 LSB | at most 0.25 ns | 0.131 to 0.202 ns | tt, slow_cold, fast_hot, sf, fs | met | schematic | the CI run |
| Held state and every screen device, largest voltage across gate and channel | at most 1.32 V | 1.18 to 1.35 V | tt, slow_cold, fast_hot, sf, fs | **missed** at fast_hot | extracted comp_outlatch | the CI run |
| Codes of the power run against the sine held on the top plates | at most 2 LSB | 1 LSB | tt | met | schematic, extracted core, routed logic on kit cells | the CI run |
| Largest gate to source or drain voltage of any device in bootstrap_switch, near-Nyquist sine | at most 1.32 V | 1.28 V | tt | met | schematic, extracted core, routed logic on kit cells | the CI run |
| Largest gate to source or drain voltage of any device in comp_input, near-Nyquist sine | at most 1.32 V | 1.26 V | tt | met | schematic, extracted core, routed logic on kit cells | the CI run |

The table was written by `tclsh scripts/datasheet_table.tcl build/signoff/intrip "the CI run"` from that run's values.

The startup row is the convert bench's first conversion: the supply ramps to its value in 20 ns, rst_n is released two clock periods later in a low clock phase, and the input sits at the centre of code 1021 (Vd = +0.9951 V, 50 ohm per side), so its near-rail side is above the 1.08 V supply of the slow corners. The eight known inputs of the convert rows follow it. In the CI run the first code reads 1020 against an ideal 1021 at tt, slow_cold, sf and fs, and 1019 at fast_hot, where the ninth conversion, a normal frame at 897.7 mV, also reads 2 below its ideal code.

The delay row is taken at 10 mV of overdrive. Nearer the trip point the comparator is slower: at 0.3 mV the extracted core takes 1.83 to 1.87 ns at slow_cold (the model bench in the CI run), so q then settles about 2.27 ns after the rising edge, later than the 2.2 ns that the flow's constraints assume for q, though still before the falling edge that registers it. The model takes its delay curve from these runs and drops every decision that resolves after the comparator is reset, so its SNDR includes slow decisions; it does not model the register's setup time.

"From" says what the figure is simulated on. The comparator core (comp_preamp, comp_latch and comp_outlatch) is the netlist that Magic extracts from the drawn layout, capacitance only, and the other blocks are schematics with junction areas and estimated wire loads. The SNDR and its companions come from the real-number model, whose parameters the model bench takes from transistor runs at the same corner.

The model bench prints these beside its rows at each corner (the CI run). The trip point is the systematic offset of the extracted comparator without mismatch, and HD3 is that of the transistor sampler on the test tone, passed to the model as its third-order term.

| Corner | SNDR (dB) | ENOB | SFDR (dB) | HD3 of the sampler (dBc) | Trip point (mV) | Noise (mV rms) | Delay fit t0, tau (ns) | Delay error (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 59.1 | 9.53 | 67.8 | -69.4 | 1.40 | 0.26 | 1.134, 0.103 | 4.9 |
| slow_cold | 59.5 | 9.59 | 65.9 | -67.6 | 0.93 | 0.18 | 1.618, 0.170 | 8.6 |
| fast_hot | 59.1 | 9.53 | 68.4 | -73.1 | 1.57 | 0.32 | 0.941, 0.080 | 5.6 |
| sf | 58.9 | 9.49 | 66.7 | -68.4 | 1.21 | 0.23 | 1.139, 0.101 | 5.1 |
| fs | 59.3 | 9.56 | 67.0 | -70.0 | 1.57 | 0.27 | 1.128, 0.104 | 5.1 |

The Walden figure of merit at tt, from the power row's 631.8 uW and the model's ENOB of 9.53 at 16.67 MS/s, is 51 fJ per conversion step (the CI run).

## Plots

Each plot is drawn by `tclsh scripts/plot_datasheet.tcl build/signoff/intrip doc` from the CI run.

Code error of the eight inputs of the convert bench at each corner. The first conversion after the supply ramp is left out; it is the startup row.

![Code error](code_error.png)

Comparator delay from the clock to q against the overdrive applied around the trip point, both polarities, on the extracted core (points) and the model's fitted curve (lines). The model is fitted at 1 mV and 60 mV and judged at the other five overdrives.

![Delay against overdrive](delay_overdrive.png)

Spectrum of the model's 1024 codes at tt, a -1 dBFS sine in bin 511 (8.317 MHz).

![Model spectrum](model_spectrum.png)

Smallest open that the screen's 5 ns pulse flips, in each branch of the clocked feedback inverter of the extracted comp_outlatch.

![Smallest detected open](screen_open.png)

The drawn comparator core, from `make doc/core_layout.png`: comp_preamp at the bottom, comp_latch above it, comp_outlatch at the top left.

![Drawn comparator core](core_layout.png)

## Not met

Five rows of this design's own review miss at fast_hot, where the supply is itself 1.32 V. Each had its own recorded attempts and stays on the pending list with its best figure.

| Row | Limit | Best figure | What is left |
|---|---|---|---|
| bootstrap_switch, every device, gate to source or drain | 1.32 V | 1.40 V at fast_hot | MSW's gate to drain while the DAC's return kicks the plate under the boosted gate, and feedthrough of the sample edge into sb, sbj and cb |
| comp_input, every device, gate to source or drain | 1.32 V | 1.36 V at fast_hot | join and comp_input's local nodes swing past a rail at the clock edges |
| The screen's held state and devices | 1.32 V | 1.35 V at fast_hot | qb swings up to 50 mV past a rail on each write while the sampler's gates sit at the rails |
| bootstrap_switch at full-scale steps, screen loads and a reset | 1.32 V | 1.41 V at fast_hot | as the first row, with the plate kicked 0.23 V below ground when the input is 30 mV beyond full scale |
| comp_input at full-scale steps, screen loads and a reset | 1.32 V | 1.36 V at fast_hot | as the second row, at the plate kicks of full-scale steps |
