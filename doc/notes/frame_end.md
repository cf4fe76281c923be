# Frame end: the switches conduct before the DAC returns

The frame now ends at the falling edge of T11. sar_ctrl registers the last decision on that edge and drops comp_en, clock_gen drops join and then raises sample, and the sampling switches close onto top plates that the conversion has brought to VCM. The DAC keeps the final code until park rises on the rising edge of T0, so it returns to the reset code while the plates track, and the plates track until the sampling edge at the falling edge of T1. Before this change the DAC returned at the falling edge of T11 with the switches still open, which put the previous sample back on the floating plates and made the switch close across up to a full-scale step (findings 22 and 25 of the design review).

## What the waveforms show

The convert bench was read at slow_cold and at fast_hot. It runs the whole converter (sar_adc with the d_cosim view of sar_ctrl and the extracted comparator core) on nine conversions of DC inputs from -460.5 to +459.5 LSB after the supply ramp. For each frame end from the second conversion on, the bench now prints when join falls after the clock's falling edge of T11, how long before the DAC's first move the switches close (sample at half the supply), and how much tracking is left from that move to the sampling edge. The DAC's first move is the earlier of two crossings: the sum of the two bit 8 lines rising through 1.5 VREF, and the sum of the 16 lines of bits 7 to 0 falling through 7.5 VREF.

| Corner | join falls after the edge | Switches close before the DAC moves | Tracking left after the return starts |
|---|---|---|---|
| slow_cold | 1.151 to 1.154 ns | 2.493 to 2.514 ns | 6.657 to 6.678 ns |
| fast_hot | 0.516 to 0.519 ns | 2.506 to 2.517 ns | 7.126 to 7.134 ns |

The table is from the CI run of this change (the clean-clone `bash .ci/run` whose convert bench printed these lines). At both corners the switch conducts before the DAC moves, by about half a clock period. The last decision is registered on the falling edge of T11, where the routed logic's clock tree adds 0.36 ns at the slow Liberty corner, and join falls 1.15 ns after the edge at slow_cold and 0.52 ns after it at fast_hot. At least 6.6 ns of tracking is left after the return starts at slow_cold, the corner where the return is latest, so the budget of the plan holds with 57 ps to spare.

## Reset

rst_n sets sample_en and clears comp_en at once, so in reset the switches follow the clock, conducting in each high phase and recharging their boot capacitors in each low phase. park rises at the first rising edge in reset, while the switches conduct, and the DAC registers clear under it at the next falling edge. From the assertion of rst_n to that rising edge the DAC registers hold their state, so the plates never move under open switches. A first cut that held the switches closed for the whole of a reset left the boot capacitors empty after power-up; the design note on the first conversion near mid-scale gives that failure, and convert's first conversion at -899 mV read 481 instead of 51 at slow_cold with it. With the change the bench reads 51 at every corner. In reset the margin is smaller than at the frame end: park rises on the same rising edge that makes the switches conduct, and the steps bench, which asserts a reset during a full-scale step, puts the DAC's first move 0.22 ns after sample rises at fast_hot (design note on the first steps runs and doc/sweeps.md).

## What the new frame costs

The return now kicks the plates while the sampling switch conducts. For that moment the top plate is pulled away from the input while MSW's gate sits a boost above the input, and MSW's gate to drain voltage rises by the part of the kick that the switch has not yet removed. convert at fast_hot gives boot_gate 1.386 V, against 1.375 V in the old frame, and the design note on the cb hold gives 1.447 V for alternating full-scale frames in its own deck. The row was already missed and stays on the pending list.
