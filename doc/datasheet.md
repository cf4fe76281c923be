# intrip datasheet

intrip is a 10-bit differential successive-approximation ADC for the baseband of a low-IF receiver on IHP SG13G2. It converts at 16.67 MS/s from a 200 MHz clock, twelve clock periods a conversion, from a supply of 1.08 to 1.32 V over -40 to 85 C. The input is sampled on the top plates of two binary-weighted arrays of 4 fF cap_cmim units by bootstrapped NMOS switches, a double-tail dynamic comparator with a static output latch takes the ten decisions, and the SAR logic (sar_ctrl) is synthesised onto sg13g2_stdcell. The comparator's output latch carries a one-pin screen (phi_t) for resistive opens in its clocked feedback inverter, after the testable latch of "Design-for-Test Techniques for Opens in Undetected Branches in CMOS Latches and Flip-Flops" (Zenteno Ramirez, Espinosa, Champac, IEEE Transactions on VLSI Systems, 2007), section III.A.

The reference (VREF, 1.0 V), the input common mode (VCM, 0.6 V) and the clock come from the board. The full scale is 2 Vpp differential, one LSB is 1.953 mV, and the ideal code of a differential input Vd is floor(Vd / LSB) + 512, clipped to 0 and 1023.

@SUMMARY@

## Pins

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | in | Differential input, 2 Vpp full scale around VCM |
| vref | in | DAC reference, 1.0 V |
| vcm | in | Input common mode, 0.6 V |
| clk | in | 200 MHz clock |
| rst_n | in | Asynchronous reset, active low. The first frame after its release tracks and converts |
| phi_t | in | Screen activation, active low, high in normal operation |
| code[9:0] | out | Conversion result, loaded on the falling edge of T11 and held for a frame. Read it while valid is high |
| valid | out | High for the T0 period that follows each conversion or screen |
| vdd, vss | supply | 1.08 to 1.32 V |

## Frame

A frame is twelve clock periods, T0 to T11.

| Period | Action |
|---|---|
| T0, first half of T1 | Track. The bottom plates sit at the reset code and the comparator inputs at VCM |
| Falling edge of T1 | Sample. The sampling switches and the VCM reset open |
| 0.77 to 0.94 ns later | join connects the comparator inputs to the top plates |
| T2 to T11, high phase | Decisions 1 to 10. The comparator is strobed 0.4 ns after the rising edge and the output latch holds its result |
| T2 to T10, falling edge | sar_ctrl registers the decision and steps the DAC |
| Falling edge of T11 | The last decision completes the code, which is loaded, and the DAC returns to the reset code |
| T0 of the next frame | valid is high |

## Screen

A screen takes two frames, and needs no pin besides phi_t.

1. Load frame. Convert an input at least 30 mV beyond full scale (for example Vd = +1.03 V). Every decision is then the same, so the output latch is left holding 1, and code must read 1023. From Vd = -1.03 V the latch holds 0 and code must read 0. Any other code voids the screen.
2. Screen frame. Drive phi_t low for exactly one clock period, from the rising edge of T0 to the rising edge of T1 of the next frame, synchronous to clk. sar_ctrl samples phi_t on the falling edge of T0, keeps the comparator off for that frame, registers the latch's state on the falling edge of T1, and returns it as code[0], with code[9:1] at zero, in the code that valid marks at the next T0.

A good part returns the loaded state (code 1 after 1023, code 0 after 0). A part with an open in the branch of the clocked feedback inverter that holds the storage node returns the flipped state. From 1 the screen tests the n branch, from 0 the p branch, so a full screen is four frames.

While phi_t is low, a transmission gate holds the state that the latch had before the pulse, and that state turns on the one test transistor that fights the branch now holding the storage node (MTP from vdd against the n branch when q is 1, MTN to vss against the p branch when q is 0). The test transistors are sized against the branches, so that a 50 kohm open flips the latch within the 5 ns pulse while a good latch holds at every corner and mismatch sample.

phi_t is read only on the falling edge of T0. A pulse at any other time never reaches the logic, and the conversion in progress and the next one are unaffected. The logic bench runs a pulse in each of T1 to T11. On the analog side the pulse then fights the output latch while it holds; a good latch holds against it, and a write of the next decision overrides it.

## Characteristics

@ROWS@

"From" says what the figure is simulated on. The comparator core (comp_preamp, comp_latch and comp_outlatch) is the netlist that Magic extracts from the drawn layout, capacitance only, and the other blocks are schematics with junction areas and estimated wire loads. The SNDR and its companions come from the real-number model, whose parameters the model bench takes from transistor runs at the same corner.

@MODEL@

## Plots

Each plot is drawn by `tclsh scripts/plot_datasheet.tcl build/signoff/intrip doc` from @RUN@.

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

@PENDING@
