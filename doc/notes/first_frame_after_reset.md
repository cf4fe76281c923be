# First conversion after reset near full scale

The specification's startup row (first conversion after the supply ramp, within 2 LSB of the ideal code at every corner) was met on a bench whose first input sat at -899 mV, where the near-rail side of the input is 1.05 V, under the 1.08 V supply of the slow corners. Near full scale the first conversion after reset missed it.

## The deck

The convert bench: the whole converter on transistors (schematic blocks, the extracted comparator core, sar_ctrl through its d_cosim view with the clock tree on kit cells), no mismatch. The supply ramps to its value in 20 ns from zero; VREF comes through 1 ohm into 10 nF and 0.5 ohm, VCM through 10 ohm into 1 nF and 5 ohm. The clock is 200 MHz through 50 ohm. The bench was changed to show the fault: rst_n is now released two clock periods after the ramp (31.2 ns), in a low clock phase, and the first frame after reset takes a DC input at the centre of code 1021 (Vd = +0.9951 V, vinp 1.0976 V and vinn 0.1024 V, 50 ohm per side) before the eight known inputs follow. The sampling edges are counted from the release of rst_n. The codes are read 1 ns after valid rises.

## Before the fix

With the logic as it was, `signoff sim signoff/intrip.toml convert --corner slow_cold` and the same bench with slow_cold's models at 85 C (`--corner slow_cold --at temp=85`):

| Corner | Input at the sampling edge | First code | Ideal | Error (limit 2 LSB) |
|---|---|---|---|---|
| slow_cold | 994.15 mV | 1018 | 1021 | 3 LSB |
| ss, 1.08 V, 85 C | 994.30 mV | 1018 | 1021 | 3 LSB |

The eight conversions after the first were within 1 LSB at both corners. At slow_cold the top plates stood at topp - topn = 0.9912 V just before the first sampling edge, 1.5 LSB short of the 0.9942 V at the pins, and the charge taken at the edge lost more.

## Cause

In reset sar_ctrl sets sample_en and clears comp_en, so clock_gen's track follows the clock: the sampling switches conduct in each high phase, and in each low phase join rises and comp_input's series switch shares the top plate with cin, which has just been reset to VCM. The logic then counted from the first rising edge after the release as from any other, so that edge began T1: the first frame tracked only in the high phase of T1, 2.5 ns, right after one more such share. A normal frame tracks for 10 ns from the falling edge of T11, 7.5 ns of it after the DAC's return. With its input above the 1.08 V supply, the bootstrapped switch closes the last millivolts slowly, so in the short high phases of reset and of the first frame the plates stay short of the input.

## Fix

armed, sar_ctrl's register that sees rst_n at each rising edge, is still low at the first rising edge after the release. That edge now starts a whole T0: the period counter stays at T0, sample_en stays low and park stays high. The switches conduct without a break from that edge to the falling edge of T1, 7.5 ns, with the DAC parked at the reset code, as in a normal frame after its return. Reset itself is unchanged, so the boot capacitors still recharge in each low phase from power-up on. rst_n must be low across at least one rising clock edge, so that armed falls. The first sampling edge is the falling edge of the T1 that follows, one clock period later than before.

The logic bench now checks that every sampling edge after reset follows at least T0 and the high phase of T1 of unbroken tracking. The old logic fails it at the first frame (2.50 ns), and the planted fault first_frame_short_track puts the old count back on a copy for the fault check. The logic bench's frames start at the first rising edge after the release.

## After the fix

The same convert bench, on the fixed logic before the comp_input change below:

| Corner | Input at the sampling edge | First code | Ideal | Error (limit 2 LSB) |
|---|---|---|---|---|
| slow_cold | 995.19 mV | 1020 | 1021 | 1 LSB |
| ss, 1.08 V, 85 C | 995.17 mV | 1020 | 1021 | 1 LSB |
| tt | 995.30 mV | 1020 | 1021 | 1 LSB |
| fast_hot | 995.38 mV | 1019 | 1021 | 2 LSB |

The CI run of the final circuits (the datasheet's run) gives the same first codes: 1020 at tt, slow_cold, sf and fs, and 1019 at fast_hot. At ss, 1.08 V and 85 C the plates stood at 0.9958 V just before the first sampling edge, against 0.9952 V at the pins. At fast_hot the ninth conversion, a normal frame at 897.7 mV, reads 969 against 971, so the first frame is as far off as a normal one there. Other benches, each with `signoff sim signoff/intrip.toml BENCH --corner CORNER` on the same tree: screen_frame at slow_cold 0 wrong reads, settle at slow_cold 0.098 LSB, steps at fast_hot the figures of the CI run before the fix (steps_soa 1.573 V, steps_boot_gate 1.414 V, steps_input_gate 1.359 V, steps_boot_cascode 1.361 V), power at tt 631.6 uW (628.4 uW before; the flow placed the changed logic anew), flow setup slack 0.002 ns at the flow's slow corner, on the path from pending[8] to the tested[7] pin, logic_delay 0.753 ns and cosim_delay 0.861 ns at slow_cold. The rig of these two delay benches releases rst_n before the rising edge at 7.5 ns as before, so its measured edges now come 5 ns later, one clock period, and the bench measures them there. The steps bench releases its two resets 5 ns earlier, so its frames keep their times.

## What the near-full-scale input shows besides

The same first frame raised comp_input's device terms at slow_cold: XMNR, the NMOS of cin's VCM reset, saw 1.382 V from gate to drain (1.385 V before the fix), against 1.315 V in the CI run with the old inputs. The design note on comp_input's VCM reset NMOS gives the cause and the series NMOS that brings it to 1.303 V. At fast_hot boot_gate rose from 1.386 to 1.399 V and input_gate from 1.354 to 1.358 V (1.356 V with that change); both rows were already on the pending list.
