Design review
=============

The plan was reviewed before design work by three independent reads that had only the
requirements and the plan, a second read later added three cases, and two later reads covered the
first whole converter and the plan for the drawn core, the model and the flow. The table keeps each
failing case, its severity, the fix that the design carries, and the test or run that covers it.
A run named here is a signoff bench unless it says otherwise. Where nothing covers a case yet,
the case is on the pending list, signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The comparator input capacitance (50 to 80 fF) tracks with the array and makes the DAC
       steps 3 % short of the thresholds, 14 LSB at 0.9 of full scale.
     - serious
     - comp_input holds the comparator input at VCM during tracking and joins it after
       sampling. The array has no dummy unit, so the top-plate parasitic outside the array is
       the extra unit, 4 fF within 3 fF.
     - convert at every corner, inputs up to 0.9 of full scale. The top-plate capacitance
       outside the array is measured by the top_parasitic bench (an AC run of the sampling
       switch, comp_input and the lead estimate).
   * - 2
     - comp_input joining on the sampling edge lets the comparator capacitance track and lets
       the VCM reset drive the floating top plate.
     - serious
     - clock_gen makes ``join`` at least 0.5 ns after ``sample`` falls, break before make.
     - convert prints the gap between the sampling edge and join (join_gap_ns) at every corner.
   * - 3
     - An NMOS series switch at VCM is below threshold at slow_cold, and a wide one breaks the
       gain budget.
     - serious
     - The series switch is a bootstrapped 1 um NMOS with its boot capacitor on the comparator
       side.
     - convert at slow_cold, and the comp_input bench at every corner: the rows input_ron
       (at most 2 kohm at 0.6 V) and input_settle (a 1 LSB step into cin within 0.1 LSB in
       0.25 ns), also at the crossings in doc/sweeps.md.
   * - 4
     - The logic's delay sets the DAC edge, and d_cosim's 1 ns default output delay hides or
       worsens it.
     - serious
     - The decision period is budgeted 0.9 ns for the logic and predriver, 2.0 ns for DAC
       settling and 2.3 ns for the comparator. The d_cosim view carries the clock tree on kit
       cells (finding 13 below).
     - logic_dac_delay and cosim_dac_delay (at most 0.9 ns) and dac_settle at every corner;
       the converter with the routed logic on kit cells at slow_cold (``make convert-synth-slow``,
       1 LSB, doc/sweeps.md).
   * - 5
     - A 3.5 mV offset budget lies inside the error of a 40-sample sigma.
     - serious
     - Input pair at L of 0.5 um or more and W L of 7.6 um2 or more per side, 2.8 mV budget.
     - offset with 40 samples on the extracted core; the 300-sample record in doc/sweeps.md.
   * - 6
     - q is no pin and a random phi_t pulse misses the held state, so the screen can't be read
       through the converter.
     - serious
     - A screen frame in sar_ctrl returns the held state as code[0].
     - The logic bench (logic_bench) covers the screen frame from both states, with a good
       and a defective model latch, and a phi_t pulse in each period of a conversion. The
       screen_frame bench runs the whole converter with a 50 kohm open in each branch of the
       extracted comp_outlatch and with none, a CI row at slow_cold and `make
       screen-frame-corners` at tt, sf and fs (doc/sweeps.md).
   * - 7
     - With one pair of fighters, a balance voltage 0.15 V from the trip point leaves one branch
       undetectable even with an infinite open.
     - examined
     - The balanced pair was built and failed at slow_cold (see the screen change below), so the
       test pair is now steered by the held state.
     - screen checks that a 1 Gohm open flips each branch before its search. screen_good runs
       30 mismatch samples at every corner.
   * - 8
     - The bootstrapped switch's gate to bulk voltage exceeds 1.32 V whatever the sizing.
     - minor
     - abs(Vgs) and abs(Vgd) at most 1.32 V, abs(Vds) at most 1.5 V, gate to bulk above 1.32 V
       only while the channel is on.
     - The rows boot_gate, boot_cascode, input_gate and input_cascode from convert at every
       corner, over every device of both blocks.
   * - 9
     - The logic needs about 320 uW, against 180 uW budgeted.
     - minor
     - The power budget is split again with the logic as its largest line.
     - power prints VDD and VREF power apart.
   * - 10
     - The plan's CI lines add to more than 30 minutes.
     - minor
     - The power run is capped at the ramp and five conversions, and every bench has a minutes
       limit.
     - The timed clean-clone CI run, recorded in the datasheet (23 minutes 47 seconds on 8
       cores, power the longest bench at about 10 minutes).
   * - 11
     - With round() as the ideal code, an input past mid-code misses by three codes.
     - minor
     - The ideal code is floor(Vd / LSB) + 512, clipped.
     - The code-error tests in tests/test_code_error.tcl.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The top-plate wiring of 511 units alone can reach 7 fF to ground, and 20 fF in all gives
       3.6 LSB of gain error at 0.9 of full scale.
     - serious
     - Each unit's top-plate stub runs over its own bottom-plate strip, so that part scales with
       the weights. The rest is estimated from a dimensioned floorplan in the generator of
       cdac_array (a 25 um lead and the outer fringe, 1.75 fF).
     - The top_parasitic bench and convert at every corner. The estimate stands until the array is
       drawn, which this design does not plan.
   * - 2
     - A load input exactly at full scale leaves the output latch in the wrong state for about
       a quarter of good parts.
     - serious
     - The screen's load frame uses an input at least 30 mV beyond full scale differentially,
       and the screen result counts only if the load frame returned code 1023 or 0.
     - screen_frame loads at 30 mV beyond full scale and fails its run when a load frame
       returns another code. The logic bench loads the same way.
   * - 3
     - The power bench leaves out the clock tree and routed wires, which can take the whole
       margin.
     - serious
     - Power is to be simulated on the flow's final netlist with its clock tree and routed wire
       loads.
     - power simulates the flow's final netlist of sar_ctrl, with its clock tree and one
       capacitor for each net's routed wire capacitance, which ``make`` builds before signoff.

Screen change
-------------

The balanced test pair of the plan was replaced while comp_outlatch was designed. The change was
then read and simulated by one independent review that had the requirements, the circuit, its
benches and the design note, and none of the design work. Its runs covered the five corners, slow
and fast phi_t edges, 8 mismatch seeds at three corners, leakage of the held state at fast_hot,
and the comparator delay with and without the screen devices.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A pair balanced at the forward inverter's trip point detects both branches at slow_cold
       only within about 5 mV of the trip point, and a plain pair lands 80 to 150 mV away at
       some corner. Searches at slow_cold gave 0.2 to 5.6 Mohm or no detection.
     - serious
     - A transmission gate samples qb while phi_t is high, and the held state enables only the
       test transistor that fights the branch holding the storage node (MTP against the n
       branch, MTN against the p branch).
     - screen and screen_good at every corner. The planted fault sampler_takes_q (the sampler
       fed from q) must fail screen_open_n.
   * - S2
     - The held state rose to 1.38 V at tt and 1.57 V at fast_hot during the pulse, from phi_t
       coupling through the sampler, so the switch under it saw more than 1.32 V.
     - minor
     - A 4/1 um MOS hold capacitor on the held node and 0.3 um sampler devices. A hand-run deck
       of the review's stimulus then gave a peak of 1.21 V at tt and 1.328 V at fast_hot
       (vdd 1.32 V).
     - The row screen_stress from screen_good at every corner. The held state now stays within
       3 mV of the rails, but the sampler sees qb swing past a rail on each write, and the row
       misses at fast_hot (pending).
   * - S3
     - The specification asks for MTP and MTN with one control inverter whose width ratio sets
       detection. In the steered design only one of them fights at a time, four devices are
       added, and the ratio no longer sets either limit.
     - serious
     - No circuit fix: the balanced pair has no window at slow_cold. The steered pair was then
       decided as the design (finding 12), and the README's screen section says why.
     - screen and screen_good at every corner on the extracted comp_outlatch.

Review of the first whole converter
-----------------------------------

A later read took the clean-clone CI run of the whole converter, its convert waveforms at
slow_cold, tt and fast_hot, and the netlists of the comparator, the sampling network, clock_gen
and the d_cosim view of sar_ctrl.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The screen is no longer the balanced pair of the testable latch.
     - decided
     - The steered pair stands. It keeps one pin, one control inverter and two test
       transistors sized against the branches, and lets the held state choose which one
       fights, because the balanced pair had a window of about 5 mV at slow_cold.
     - screen and screen_good at every corner on the extracted comp_outlatch.
   * - 13
     - The d_cosim view stacked 0.45 ns on the input bridge, on d_cosim and on the output
       bridge's edge: 1.31 ns from the clock pin to the DAC at tt, against one clock tree
       and one flip-flop in the synthesised logic, and a residue of about 0.35 LSB at the
       second strobe at slow_cold.
     - serious
     - The view carries the clock tree on kit cells, and the model's clock is rebuilt from
       two kit flip-flops that toggle on the tree's edges, so the path tracks the corner on
       transistors. The bridges and d_cosim keep 1 ps each.
     - logic_delay (the routed logic on transistors) and cosim_delay (the view) give the
       clock-pin-to-DAC delay at every corner. The row dac_settle holds the comparator input
       at each strobe within 0.25 LSB of its settled value at every corner. The converter
       with the routed logic at slow_cold converts within 1 LSB (doc/sweeps.md).
   * - 14
     - comp_input's series switch reached 1.40 V gate to drain at fast_hot after each DAC
       step. A print of every device later also found bootstrap_switch's boot capacitor
       dipping 0.4 V below vss at the start of tracking (1.58 V on MN9 at tt).
     - serious
     - comp_input was mended at the cause (design note on the series switch stress), and
       bootstrap_switch holds the boot capacitor's bottom plate at the input from the
       first moment of tracking (design note on the turn-on droop).
     - The rows boot_gate, input_gate (every device, at most 1.32 V) and boot_cascode,
       input_cascode (at most 1.5 V) from convert at every corner, and screen_stress from
       screen_good at every corner.
   * - 15
     - On a fresh machine the README's `make sim` stopped at gnuplot and `make check` needed
       tcllib, which only .ci/run installed.
     - minor
     - packages.txt lists the Debian packages. `make deps` and .ci/run both install that list,
       and the README starts with it.
     - The clean-clone CI run with an empty HOME. `make sim` itself was not run on a fresh
       machine.
   * - 16
     - The power bench gave a figure without checking that the converter converted.
     - minor
     - The power deck reads each code and the sine as held on the top plates after the
       sampling edge, and the code-error script compares them.
     - The row power_codes, at most 2 LSB at tt.

Review of the plan for the drawn core, the model and the flow
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Once a cell is drawn, a fault that patches only its schematic is no longer simulated.
     - serious
     - The fault sampler_takes_q patches the layout script and the schematic of comp_outlatch
       together and is rebuilt by ``make layout``. The layout fault preamp_drain_track is a
       slip in the layout script alone.
     - faults in signoff/intrip.toml (screen_open_n) and signoff/core.toml (lvs). The model's
       fault, boot_cap_small, gives bootstrap_switch a 5 um boot capacitor (comp_input's size),
       a schematic block that the model bench simulates, and must fail sndr.
   * - 18
     - A model with an ideal sampler leaves out the nonlinearity that moves most between
       corners.
     - serious
     - The model bench simulates bootstrap_switch with the array, its drivers, comp_input and
       the comparator as load on the 8.3 MHz test tone at its corner (31 held samples over four
       tone periods, each tracked for the frame's 10 ns while the drivers step from the previous
       sample's code to the reset code), and passes the gain and third-order term to the model,
       with the top-plate capacitance outside the array.
     - sndr at every corner, and the fault boot_cap_small.
   * - 19
     - Small overdrives applied from 0 V decide the wrong way or shorten the delay at one
       polarity.
     - serious
     - The model bench finds the trip point to 5 uV and applies each overdrive around it in
       both polarities.
     - model_delay at every corner, fitted at 1 and 60 mV and judged at 0.3, 3, 10, 30 and
       100 mV in both polarities.
   * - 20
     - A correct sar_ctrl fails the ideal code against a model with mismatch, noise and offset.
     - serious
     - The logic bench runs the model in an ideal mode (binary weights, a parasitic of
       exactly one unit, no mismatch, offset, noise or distortion, a fixed delay).
     - logic_bench, and its fault screen_read_early.
   * - 21
     - Extraction, the model and the flow push CI past 30 minutes if the configurations run
       one after the other.
     - serious
     - ``make check`` runs signoff/intrip.toml and signoff/core.toml side by side. The
       whole-converter screen runs are one CI row at slow_cold (screen_frame, three cases
       run side by side) and ``make screen-frame-corners``.
     - The timed clean-clone CI run in the closing note of each landing.

Review of the built specification and the work beyond it
--------------------------------------------------------

A later read took the built specification (circuits, RTL, benches and notes) and the plan for
the work beyond it. Its findings 30 to 34 belong to later work and are not listed here yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - The DAC returned to the reset code at the falling edge of T11 under open switches, so
       the sampling switch closed across up to a full-scale step.
     - serious
     - The DAC keeps the final code through T11. At the falling edge of T11 join falls and the
       switches close onto plates near VCM, and park returns the DAC on the rising edge of T0
       while the plates track.
     - convert prints the frame end of every conversion: at slow_cold and fast_hot the
       switches close about 2.5 ns before the DAC moves (design note on the frame end). power
       prints the device terms (power_boot_gate, power_input_gate), and the steps bench runs
       alternating and repeated full-scale frames and a reset during a step (steps_boot_gate,
       steps_input_gate, steps_boot_cascode, steps_soa at fast_hot).
   * - 23
     - Each decision was registered twice, so a decision that resolves at the capture edge
       could be taken one way by each array.
     - serious
     - One register per decision. The N driver takes its output, the P driver its inverse,
       and code[9:1] is loaded from it.
     - The logic bench checks after every clock edge that the two arrays carry one decision.
       The late-decision run (``make late-decision``, doc/sweeps.md) swept q's edge from 0.31 ns
       before to 1 ns after the capture edge at slow_cold: no split, every code its decision's
       ideal code.
   * - 24
     - The 1.32 V rows were not yet shown out of reach; cb dipped below vss at turn-on.
     - moderate
     - MP6 is twice as long, so g draws its charge through the boot capacitor and MN1 more
       slowly, and cb dips 34 mV instead of 68 mV at fast_hot. Shaping the DAC's return edge
       was tried and not kept.
     - Still open: boot_gate 1.386 V and input_gate 1.354 V at fast_hot on convert. Each attempt
       is in the design notes on the cb hold and on the DAC return edge, and the rows stand on
       the pending list with their best figures. screen_stress is not moved by the frame.
   * - 25
     - A return in T0 left 4.4 ns of tracking, and its kick did not settle before the
       sampling edge.
     - serious
     - Tracking runs 10 ns from the falling edge of T11, and the return comes on the rising
       edge of T0.
     - convert at slow_cold: 6.64 ns of tracking left after the return starts. The model's
       sampler deck steps the drivers from the previous sample's code to the reset code at the
       frame's time (sndr).
   * - 26
     - A gate after the single decision register had no room in the 0.9 ns to the DAC pins.
     - serious
     - The decode is the first gate of cdac_driver's predriver (NOR3 for bit 8, OAI211 for the
       others). The decision registers stay on the ungated clock, and the clock tree is built
       of sg13g2_buf_4 (design note on one register per decision).
     - flow_setup and flow_hold (the flow), logic_dac_delay and cosim_dac_delay, which now
       also time park from the rising edge of T0, and dac_settle at every corner.
   * - 27
     - A reset in mid-frame returned the DAC under open switches.
     - serious
     - rst_n sets sample_en and clears comp_en at once, so the switches follow the clock. The
       DAC registers hold until the next rising edge, where park returns the DAC while the
       switches conduct, and clear under park at the falling edge after it.
     - The reset test (no unknown output one clock period after rst_n falls), the logic
       bench's check that the DAC never returns while the switches are open, and the steps
       bench's reset during a full-scale step.
   * - 28
     - The top-plate parasitic has 0.25 fF of margin, most of it an estimate.
     - serious for the drawn front end
     - The drawing budget of the plan, built with the drawn front end.
     - Open: top_parasitic on the schematic estimate until the front end is drawn.
   * - 29
     - CI took 33 minutes on 8 cores.
     - serious
     - convert runs with the lower pivot threshold, and each new row runs at its binding
       corner only, with the reason in the row. settle and screen_frame keep ngspice's
       analog trtol, the model's sampler deck and the offset search no longer take their
       print step as the step cap, and the own rows are ordered by the length of their
       runs (design note on the CI time, with the attempts not kept).
     - Fixed: the clean-clone CI run of commit 8dd0949 took 28 minutes 0 seconds on 8 cores
       and 175 minutes of user time (design note on the CI time); that of bebc871 had taken
       43 minutes 36 seconds.
   * - 35
     - The README had no table of results.
     - minor
     - The README opens with what intrip is, its block diagram and a table of the main
       figures, each with its run.
     - Read.
   * - 36
     - First conversion after reset near full scale missed 2 LSB at slow corners; it tracked 2.5 ns.
     - serious
     - The first rising edge after reset starts a whole T0: 7.5 ns of tracking.
     - convert's startup conversion at code 1021; the logic bench's tracking check.

Departures
----------

The specification asks for a script of the project's own that measures two of the kit's rules,
the latch-up rule LU.b (every N+ area outside a well within 20 um of a substrate tie) and the
wide-line spacing of Metal1 to TopMetal2. That script is not written. signoff's DRC runs the
kit's own KLayout deck on every drawn cell, and that deck holds LU.b in its latch-up table and
the wide-line rules (M1.e, Mn.e and TM2.e) in its metal tables. The project writes no check
that signoff makes. Every N+ area of the core lies within a few um of a substrate tie, and a
scan of the flattened core's metal rectangles found none wider than 0.3 um, so neither rule is
approached.
