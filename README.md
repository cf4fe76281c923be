# intrip

intrip is a 10-bit differential successive-approximation ADC for the baseband of a low-IF receiver on IHP SG13G2. It converts at 16.7 MS/s from a 200 MHz bench clock, 12 clock periods per conversion, from a 1.08 to 1.32 V supply over -40 to 85 C. Every analog block is hand-written SPICE on sg13_lv devices and cap_cmim capacitors. The comparator's static output latch carries a one-pin screen (phi_t) for resistive opens in its clocked feedback inverter, after the testable latch of "Design-for-Test Techniques for Opens in Undetected Branches in CMOS Latches and Flip-Flops" (Zenteno Ramirez, Espinosa, Champac, IEEE Transactions on VLSI Systems, 2007), section III.A.

The reference (VREF, 1.0 V), the input common mode (VCM, 0.6 V) and the clock come from the bench. The full scale is 2 Vpp differential, so one LSB is 1.953 mV, and the ideal code of a differential input Vd is floor(Vd / LSB) + 512, clipped to 0 and 1023.

## Block diagram

```
vinp -> bootstrap_switch -> topp --+-- comp_input -> cinp --+
                          cdac_array P <- cdac_driver P <-+  |
                                                          |  +-> comparator -> q -> sar_ctrl -> code[9:0], valid
                          cdac_array N <- cdac_driver N <-+  |   (comp_preamp,          |
vinn -> bootstrap_switch -> topn --+-- comp_input -> cinn --+    comp_latch,            +-> decision, decision_b, pending,
                                                                  comp_outlatch <- phi_t |   tested, park, park_b
clk -> clock_gen -> sample, join, clkc, clkcb      sample_en, comp_en <------------------+
```

Each input is sampled on the top plates of its array by a bootstrapped NMOS switch. The plates track for 10 ns from the falling edge of T11, and the DAC returns to the reset code on the rising edge of T0 while they track, so the first decision is taken on the sampled charge alone. The first rising edge after reset starts a whole T0, so the first frame tracks for 7.5 ns without a break at the reset code. comp_input holds the comparator inputs at VCM while the top plates track and joins them 0.8 ns after the sampling edge, so the comparator's input capacitance does not enter the thresholds. Decisions 2 to 9 set and test on both arrays in complement, and after decision 9 the unit weight has moved on one side only, which gives the last 1 LSB step. sar_ctrl registers each decision once, on the falling clock edge, and both arrays and the code take that register. The sampling edge, join and the comparator strobe (0.4 ns after each rising edge) are gated from the clock on transistors, so the logic's delay never sets an analog edge.

## Main results

Every figure comes from the CI run, the clean-clone `bash .ci/run` named in the datasheet. The binding rows are those with the least margin, and the datasheet keeps the full table.

| Figure | Limit | Result | Where | Run |
|---|---|---|---|---|
| Worst code error, eight known inputs | at most 2 LSB | 1 to 2 LSB | every corner, 2 LSB at fast_hot | convert |
| First conversion after reset, input at the centre of code 1021 | at most 2 LSB | 1 to 2 LSB | every corner, 2 LSB at fast_hot | convert |
| DAC lines after the clock edge, d_cosim view | at most 0.9 ns | 0.411 to 0.861 ns | every corner, slowest at slow_cold | cosim_delay |
| Top-plate capacitance outside the array | at most 7 fF | 6.7 to 6.75 fF | every corner | top_parasitic |
| Largest device voltage in the sampling network at full-scale steps | at most 1.6 V | 1.57 V | fast_hot | steps |
| bootstrap_switch gate voltages | at most 1.32 V | 1.21 to 1.4 V, **missed** at fast_hot | every corner | convert |
| SNDR at -1 dBFS near Nyquist | at least 54 dB | 58.9 to 59.5 dB | every corner | model |
| Power at 16.7 MS/s | at most 650 uW | 632 uW | tt | power |
| Walden figure of merit | | 51 fJ per conversion step | tt | power and model |

The datasheet, [doc/datasheet.md](doc/datasheet.md), gives the pins, the frame, the screen procedure and every row of the specification with its limit, its figure, the corners, what it was simulated on and the run that made it.

## Status

`signoff` is the project's sign-off tool. It judges every figure against the locked limits, and only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, and is not signed off. signoff/core.toml (the drawn comparator core) passes as a whole. signoff/intrip.toml is open: the 1.32 V device-voltage rows of bootstrap_switch, comp_input and the screen miss at fast_hot on the whole converter and on the steps bench, where the supply is itself 1.32 V and the plates and the local nodes swing past a rail at the DAC's return and at the clock edges. Each miss is on the pending list with its best figure and the attempts made, and the datasheet lists them.

## Open-defect screen

The output latch holds each decision through its clocked feedback inverter. Two test transistors, MTP from vdd and MTN to vss, act on the feedback inverter's output node through a switch each while phi_t is low. A transmission gate samples qb while phi_t is high, and that held state enables only the test transistor that fights the branch now holding the node: MTP against the n branch when q is 1, MTN against the p branch when q is 0. A defective latch flips during the 5 ns pulse, and a good one holds. The steered pair is the design. It keeps the testable latch's elements (one pin, one control inverter, two test transistors whose sizes against the branch set the detection limit), and the held state chooses which of the two fights. The balanced pair of the paper was built first and was dropped because its balance voltage must sit within about 5 mV of the forward inverter's trip point at slow_cold, where the two thresholds take nearly the whole supply, and no sizing held it there at every corner. The design note "Screen: a balanced test pair has no window at slow_cold" gives the runs behind this choice.

A tester screens a part in two frames, which the datasheet describes: a load frame 30 mV beyond full scale, then a frame with phi_t low from T0 to T1, whose code[0] returns the held state. sar_ctrl reads phi_t only on the falling edge of T0, so a pulse at any other time leaves the conversions alone. The screen is simulated on comp_outlatch alone (the search for the smallest open and the good latch over mismatch) and on the whole converter, where the screen_frame bench runs a load frame and a screen frame with a 50 kohm open in each branch of the extracted comp_outlatch and with none.

## Model

model/ holds a real-number SystemVerilog model of the converter, one module a file, that runs in Icarus around the real sar_ctrl. The sampler applies a gain and a third-order term to the differential input, the DAC draws each weight's capacitance once from the kit's unit-capacitor mismatch with a fixed seed and adds the top-plate parasitic, and the comparator adds its offset and a seeded Gaussian noise and resolves after a delay that falls with the log of the overdrive. A decision that resolves after the comparator is reset is never written. The model bench (scripts/model.tcl) takes every parameter from transistor runs at its own corner on the extracted core and the schematic sampler: the trip point found to 5 uV, the delay at seven overdrives in both polarities around it, the .noise estimate, the sampler on the 8.3 MHz test tone with the array and comp_input as load, the top-plate capacitance and the array's weights. It fits the delay at two overdrives and judges the model against the transistors at the other five, then converts a -1 dBFS sine in bin 511 of 1024 and reports SNDR, ENOB and SFDR from an FFT in Tcl (scripts/spectrum.tcl). An ideal mode (binary weights, a parasitic of exactly one unit, no mismatch, offset, noise or distortion, a fixed delay) serves the logic bench.

## Logic and flow

sar_ctrl (rtl/sar_ctrl.sv) is synthesisable SystemVerilog. It counts the periods on the rising edge, and takes the decisions, steps the DAC and loads the code on the falling edge. Each decision is held in one register, whose next state is a select between q and a value computed from the period alone, kept as its own module so that q meets only the last gate before the register (design note on the decision's setup path). The N driver takes the register's output and the P driver its inverse; each bit's decode of its reset, test and decided states is the first gate of cdac_driver (design note on one register per decision). The logic bench (scripts/logic.tcl) runs sar_ctrl around the ideal model in Icarus on random and edge-of-range inputs, the screen frame from both states with a good and a defective latch, a phi_t pulse in each period of a conversion and a reset in mid-frame, and checks that every sampling edge follows at least T0 and the high phase of T1 of unbroken tracking, the first after reset too; a reset test checks every output for unknown values. scripts/flow.tcl takes sar_ctrl through the kit's stock OpenROAD flow at its slow and fast corners with a 5 % derate (flow/), and scripts/routed_netlist.tcl turns the routed netlist and its extracted wire capacitance into the SPICE subcircuit that the power, logic_delay and convert_synth benches simulate. The converter benches run sar_ctrl itself through d_cosim (benches/sar_ctrl_cosim.spice), with the clock tree on kit cells.

## Layout

The comparator core is drawn: comp_preamp, comp_latch and comp_outlatch, by one Magic Tcl script (layout/core.tcl) that places the kit's sg13_lv device generators by hand and types every wire. The preamplifier's input pair is the schematic's cross-quad (row 1: D A B D, row 2: D B A D) with its row-end dummies, and inp and inn have equal lengths, vias and crossings. The latch is drawn mirror-alike about its axis with matched routing of outp and outn. In the output latch the two write paths cross symmetrically, and each branch of the clocked feedback inverter reaches the storage node on a wire of its own, so an open in either branch is a wire. Substrate and well ties run along every row. Every port is labelled on metal in each cell's top. The top cell comp_core stacks the latch 0.3 um above the preamplifier and the output latch 0.5 um above the latch. The wires between the three cells are not drawn; circuits/comparator.spice carries them as estimates sized from that placement.

![Drawn comparator core](doc/core_layout.png)

Every bench that holds the comparator simulates the cells extracted from this layout (capacitance only). signoff/core.toml holds the core to the kit's KLayout DRC, to an LVS match against the schematics, and to the delay row on the extracted core at every corner.

The specification asks for a script of the project's own that measures the latch-up rule LU.b and the wide-line spacing rules. It is not written, because signoff's DRC runs the kit's deck, which holds both rules, and the project writes no check that signoff makes. doc/design_review.rst states this departure.

## Using it

You need the IHP SG13G2 PDK under $PDK_ROOT, ngspice 45 with its XSPICE code models and d_cosim's ivlng, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME (default /opt/orfs/flow), Magic 8.3, and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.

The Debian packages that the commands below need (make, tclsh with tcllib, gnuplot for the plots, netpbm for the layout picture) are listed in packages.txt. Install them first, as root:

```
make deps
```

CI installs the same list.

| Command | What it does |
|---|---|
| `make` | Builds sar_ctrl for d_cosim, takes it through the OpenROAD flow into build/flow (about a minute and a half) and writes the routed SPICE netlist, draws the comparator core into build/layout and checks that circuits/cdac_array.spice is what scripts/gen_cdac.tcl writes |
| `make sim` | Runs the whole converter at tt, prints its codes and plots one conversion to doc/convert_tt.png |
| `make test` | Runs the measurement tests (code error, open insertion and search, screen frame, spectrum, model fit, flow reports, datasheet table) |
| `make check` | The tests, then `signoff run` on signoff/intrip.toml and signoff/core.toml side by side, then the pending list |
| `make crossings`, `make offset-300`, `make screen-frame-corners`, `make convert-synth-slow` | The runs outside CI that doc/sweeps.md records |
| `make doc/core_layout.png` | The picture of the drawn core, from build/layout |
| `tclsh scripts/plot_datasheet.tcl build/signoff/intrip doc` | The datasheet's plots, from a finished `signoff run signoff/intrip.toml` |
| `tclsh scripts/datasheet_table.tcl build/signoff/intrip/spec/values.csv NAME` | The datasheet's table of rows, from the same run |

`make check` is the test command that CI runs (.ci/run). The benches are plain ngspice decks in benches/, and the command benches (screen search, screen frame, model, logic, flow) are Tcl scripts in scripts/. While designing, run one bench at one corner, for example `signoff sim signoff/intrip.toml convert --corner tt`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | One block a file. cdac_array.spice is written by scripts/gen_cdac.tcl |
| rtl/ | sar_ctrl and its d_cosim wrapper |
| model/ | The real-number model of the converter, one module a file, and its test benches (sine, delay, logic, reset) |
| flow/ | The flow configuration, constraints and hooks for sar_ctrl, and the OpenSTA script that times the routed netlist one corner at a time |
| benches/ | ngspice decks, the d_cosim view of sar_ctrl, and the test rig that the convert and power decks share |
| scripts/ | Command benches, measurements, the flow script, the routed netlist writer, the array generator and plots, in Tcl |
| layout/ | The Magic Tcl script that draws comp_preamp, comp_latch and comp_outlatch from the kit's device generators |
| signoff/ | The two configurations, the locked limits and the pending list |
| sweeps/ | The configuration of the runs outside CI (passives against transistors, the routed logic at slow_cold) |
| tests/ | Measurement tests, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | The datasheet and its plots, the design review table, the record of the runs outside CI, and the design notes of failures met on the way |
