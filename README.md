# intrip

intrip is a 10-bit differential successive-approximation ADC for the baseband of a low-IF receiver on IHP SG13G2. It converts at 16.7 MS/s from a 200 MHz bench clock, 12 clock periods per conversion, from a 1.08 to 1.32 V supply over -40 to 85 C. Every analog block is hand-written SPICE on sg13_lv devices and cap_cmim capacitors. The comparator's static output latch carries a one-pin screen (phi_t) for resistive opens in its clocked feedback inverter, after the testable latch of "Design-for-Test Techniques for Opens in Undetected Branches in CMOS Latches and Flip-Flops" (Zenteno Ramirez, Espinosa, Champac, IEEE Transactions on VLSI Systems, 2007), section III.A.

The reference (VREF, 1.0 V), the input common mode (VCM, 0.6 V) and the clock come from the bench. The full scale is 2 Vpp differential, so one LSB is 1.953 mV, and the ideal code of a differential input Vd is floor(Vd / LSB) + 512, clipped to 0 and 1023.

## Block diagram

```
vinp -> bootstrap_switch -> topp --+-- comp_input -> cinp --+
                          cdac_array P <- cdac_driver P      |
                                                             +-> comparator -> q -> sar_ctrl -> code[9:0], valid
                          cdac_array N <- cdac_driver N      |   (comp_preamp,          |
vinn -> bootstrap_switch -> topn --+-- comp_input -> cinn --+    comp_latch,            +-> dac_p, dac_n
                                                                  comp_outlatch <- phi_t +-> sample_en, comp_en
clk -> clock_gen -> sample, join, clkc, clkcb
```

Each input is sampled on the top plates of its array by a bootstrapped NMOS switch while the bottom plates sit at the reset code, so the first decision is taken on the sampled charge alone. comp_input holds the comparator inputs at VCM while the top plates track and joins them 0.8 ns after the sampling edge, so the comparator's input capacitance does not enter the thresholds. Decisions 2 to 9 set and test on both arrays in complement, and after decision 9 the unit weight has moved on one side only, which gives the last 1 LSB step. sar_ctrl registers each decision on the falling clock edge. The sampling edge, join and the comparator strobe (0.4 ns after each rising edge) are gated from the clock on transistors, so the logic's delay never sets an analog edge.

## Results

The comparator rows come from the core as drawn: comp_preamp, comp_latch and comp_outlatch extracted by Magic from `make layout`, capacitance only. Every other block is a schematic with junction areas and estimated wire loads, and the wires between the three core cells are estimates. Every figure comes from "the CI run": the clean-clone `bash .ci/run` of 2026-12-25, whose `signoff run signoff/intrip.toml` ended SIGNOFF OPEN with every miss on the pending list, and whose `signoff run signoff/core.toml` ended SIGNOFF PASS. Rows named after `make` targets come from those runs outside CI, in doc/sweeps.md.

| Row | Limit | Result | Corners | From | Run |
|---|---|---|---|---|---|
| Code error, eight inputs over plus and minus 0.9 of full scale | 2 LSB | 1 LSB at slow_cold and sf, 2 LSB at tt, fast_hot and fs | all five | schematic with the extracted core | the CI run |
| First conversion after the supply ramp | 2 LSB | 0 or 1 LSB | all five | schematic with the extracted core | the CI run |
| Comparator offset sigma, 40 mismatch samples | 4 mV | 2.03 mV | tt | extracted core | the CI run |
| Comparator offset sigma, 300 mismatch samples | 4 mV | 2.35 mV (mean 1.30 mV) | tt | extracted core | `make offset-300`, doc/sweeps.md |
| Clock to output, 10 mV overdrive, 0.6 V common mode | 1.8 ns | 1.18 ns at slow_cold, 0.74 to 0.90 ns elsewhere | all five | extracted core | the CI run, both configurations |
| Input-referred noise, a .noise estimate of the preamplifier (latch noise left out) | 0.6 mV (stretch) | 0.18 to 0.32 mV | all five | extracted core | the CI run |
| Smallest open flipped by a 5 ns pulse, n branch | 50 kohm (20 stretch) | 4.8 to 12.6 kohm | all five | extracted comp_outlatch | the CI run |
| Smallest open flipped by a 5 ns pulse, p branch | 50 kohm (20 stretch) | 5.3 to 10.8 kohm | all five | extracted comp_outlatch | the CI run |
| Defect-free latch holds both states through the pulse | every sample | held in 30 of 30 samples at each corner | all five | extracted comp_outlatch | the CI run |
| Power from VDD and VREF at 16.7 MS/s | 650 uW | 524 uW | tt | schematic, logic as kit cells, extracted core | the CI run |
| Codes of the power run against the sine held on the top plates | 2 LSB | 2 LSB | tt | as power | the CI run |
| Top-plate capacitance outside the array | 1 to 7 fF | 6.70 to 6.75 fF | all five | schematic | the CI run |
| Sampling edge to join | 0.5 ns or more | 0.77 ns at fast_hot, 0.94 ns at slow_cold | all five | schematic | the CI run |
| DAC settling at each strobe, against the settled value | 0.25 LSB | 0.051 LSB at slow_cold, 0.009 to 0.016 LSB elsewhere | all five | schematic with the extracted core as load | the CI run |
| Clock pin to DAC pin, synthesised sar_ctrl on kit cells | 0.9 ns | 0.70 ns at slow_cold, 0.32 ns at fast_hot, 0.43 to 0.47 ns at tt, sf and fs | all five | kit cells | the CI run |
| Clock pin to DAC pin, the d_cosim view | 0.9 ns | 0.78 ns at slow_cold, 0.35 ns at fast_hot, 0.48 to 0.51 ns at tt, sf and fs | all five | kit cells and d_cosim | the CI run |
| comp_input series switch at 0.6 V | 2 kohm | 1.58 kohm at slow_cold, 0.74 to 0.98 kohm elsewhere | all five | schematic | the CI run |
| 1 LSB step into cin, to 0.1 LSB | 0.25 ns | 0.20 ns at slow_cold, 0.12 to 0.17 ns elsewhere | all five | schematic | the CI run |
| Every device of bootstrap_switch, gate to source or drain | 1.32 V | **missed**: 1.62 V at fast_hot, 1.47 to 1.52 V at tt, sf and fs, 1.33 V at slow_cold | all five | schematic | the CI run |
| bootstrap_switch cascode, drain to source | 1.5 V | 1.48 V at slow_cold, 1.37 to 1.46 V elsewhere | all five | schematic | the CI run |
| Every device of comp_input, gate to source or drain | 1.32 V | **missed** at fast_hot (1.36 V) and sf (1.33 V); 1.29 to 1.31 V elsewhere | all five | schematic | the CI run |
| comp_input cascode, drain to source | 1.5 V | 1.15 to 1.21 V | all five | schematic | the CI run |
| The screen's held state and devices | 1.32 V | **missed** at fast_hot (1.35 V); 1.18 V at slow_cold, 1.24 V at tt, sf and fs | all five | extracted comp_outlatch | the CI run |

signoff/core.toml passes as a whole (SIGNOFF PASS): zero DRC errors on the kit's deck, an LVS match for the three cells, the delay row above at every corner, and its planted fault caught.

The code error is 1 to 2 LSB, against 0 to 1 LSB on the first whole converter. Since then the core has been extracted (its systematic offset is 1.3 mV, about 0.7 LSB, in the 300-sample record), the d_cosim view and both switches have changed, and their shares have not been separated yet.

The rows that miss are on the pending list, each with its reason: the device voltages at fast_hot, where the supply is itself 1.32 V and the local inverters' outputs swing tens of mV past a rail on every edge, the bootstrap switch's MP3 at its turn-off, and the screen's sampler. SNDR on the model, the model's delay agreement, the logic bench and the flow are not built yet and are listed there too. The runs outside CI (the crossings, 300 offset samples and the converter with the synthesised logic at slow_cold) are in doc/sweeps.md.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, 2 Vpp full scale around VCM |
| vref | in | DAC reference, 1.0 V |
| vcm | in | Input common mode, 0.6 V |
| clk | in | 200 MHz bench clock |
| rst_n | in | Asynchronous reset, active low |
| phi_t | in | Screen activation, active low, high in normal operation |
| code[9:0] | out | Conversion result, registered at the start of T0 |
| valid | out | High for the T0 period that follows each conversion |
| vdd, vss | supply | 1.08 to 1.32 V |

## Frame

| Period | Action |
|---|---|
| T0, first half of T1 | Track. Bottom plates at the reset code, comparator inputs at VCM |
| Falling edge of T1 | Sample. The sampling switches and the VCM reset open |
| 0.5 ns or more later | join rises and connects the comparator inputs to the top plates |
| T2 to T11, high phase | Decisions 1 to 10, held in the output latch |
| T2 to T11, falling edge | sar_ctrl registers the decision and steps the DAC |
| T0 of the next frame | code and valid are registered |

## Open-defect screen

The output latch holds each decision through its clocked feedback inverter. Two test transistors, MTP from vdd and MTN to vss, act on the feedback inverter's output node through a switch each while phi_t is low. A transmission gate samples qb while phi_t is high, and that held state enables only the test transistor that fights the branch now holding the node: MTP against the n branch when q is 1, MTN against the p branch when q is 0. A defective latch flips during the 5 ns pulse, and a good one holds. The steered pair is the design. It keeps the testable latch's elements (one pin, one control inverter, two test transistors whose sizes against the branch set the detection limit), and the held state chooses which of the two fights. The balanced pair of the paper was built first and was dropped because its balance voltage must sit within about 5 mV of the forward inverter's trip point at slow_cold, where the two thresholds take nearly the whole supply, and no sizing held it there at every corner. The design note "Screen: a balanced test pair has no window at slow_cold" gives the runs behind this choice.

A tester screens a part in two frames. The load frame converts an input at least 30 mV beyond full scale differentially, so that every decision, including the last, is the same for any good part, and its code must be 1023 (q held at 1, the n branch tested) or 0 (q held at 0, the p branch tested); any other code voids the screen. In the next frame phi_t is driven low for exactly one clock period, from the rising edge of T0 to the rising edge of T1, and the held state is read back as code[0]. The screen frame in sar_ctrl is not built yet, so today the screen is simulated on comp_outlatch alone.

## Layout

The comparator core is drawn: comp_preamp, comp_latch and comp_outlatch, by one Magic Tcl script (layout/core.tcl) that places the kit's sg13_lv device generators by hand and types every wire. The preamplifier's input pair is the schematic's cross-quad (row 1: D A B D, row 2: D B A D) with its row-end dummies, and inp and inn have equal lengths, vias and crossings. The latch is drawn mirror-alike about its axis with matched routing of outp and outn. In the output latch the two write paths cross symmetrically, and each branch of the clocked feedback inverter reaches the storage node on a wire of its own, so an open in either branch is a wire. Substrate and well ties run along every row. Every port is labelled on metal in each cell's top. The top cell comp_core stacks the latch 0.3 um above the preamplifier and the output latch 0.5 um above the latch. The wires between the three cells are not drawn; circuits/comparator.spice carries them as estimates sized from that placement.

![Drawn comparator core](doc/core_layout.png)

Every bench that holds the comparator simulates the cells extracted from this layout (capacitance only). signoff/core.toml holds the core to the kit's KLayout DRC, to an LVS match against the schematics, and to the delay row on the extracted core at every corner.

The specification asks for a script of the project's own that measures the latch-up rule LU.b and the wide-line spacing rules. It is not written, because signoff's DRC runs the kit's deck, which holds both rules, and the project writes no check that signoff makes. doc/design_review.rst states this departure.

## Using it

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice 45 with its XSPICE code models and d_cosim's ivlng, Icarus Verilog 13, Yosys with read_slang, Magic 8.3, and `signoff`, the project's sign-off tool, which judges every figure against the locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, and is not signed off.

The Debian packages that the commands below need (make, tclsh with tcllib, gnuplot for `make sim`, netpbm for the layout picture) are listed in packages.txt. Install them first, as root:

```
make deps
```

CI installs the same list.

| Command | What it does |
|---|---|
| `make` | Builds sar_ctrl for d_cosim, synthesises it onto sg13g2_stdcell as a SPICE netlist, draws the comparator core into build/layout and checks that circuits/cdac_array.spice is what scripts/gen_cdac.tcl writes |
| `make sim` | Runs the whole converter at tt, prints its codes and plots one conversion to doc/convert_tt.png |
| `make test` | Runs the measurement tests (code error, open insertion and search) |
| `make check` | The tests, then `signoff run` on signoff/intrip.toml and signoff/core.toml side by side, then the pending list |
| `make crossings`, `make offset-300`, `make convert-synth-slow` | The runs outside CI that doc/sweeps.md records |
| `make doc/core_layout.png` | The picture of the drawn core, from build/layout |

`make check` is the test command that CI runs (.ci/run). The benches are plain ngspice decks in benches/, and the screen search is scripts/screen.tcl. While designing, run one bench at one corner, for example `signoff sim signoff/intrip.toml convert --corner tt`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One block a file. cdac_array.spice is written by scripts/gen_cdac.tcl |
| rtl/ | sar_ctrl and its d_cosim wrapper |
| benches/ | ngspice decks, the d_cosim view of sar_ctrl, and the test rig that the convert and power decks share |
| scripts/ | Code error, screen search, synthesis, array generator and plots, in Tcl |
| layout/ | The Magic Tcl script that draws comp_preamp, comp_latch and comp_outlatch from the kit's device generators |
| signoff/ | The two configurations, the locked limits and the pending list |
| sweeps/ | The configuration of the runs outside CI (passives against transistors, the synthesised logic) |
| tests/ | Measurement tests, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | The design review table, the record of the runs outside CI, and the design notes of failures met on the way |
