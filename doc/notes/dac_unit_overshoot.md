# DAC: the overshoot of a one-unit step

When the unit bottom plate (b0) switches, the top plate overshoots its final value by 0.7 to 0.95 LSB for about 0.1 ns, and every other bottom plate moves by 1.6 to 3.1 mV in the direction of the step. The cause is the unit's own fast edge, whose displacement current flows through the array into the output resistance of all the other bottom-plate drivers. The bump is gone long before the strobe, it conserves the top-plate charge, and the comparator is in reset while it lasts, so it cannot reach a decision. No fix is needed.

## Cause

The b0 driver is a minimum inverter into one 4 fF unit, so its edge is set by the device and not by its load (85 ps from 10 to 90 % at tt). While b0 ramps, roughly C0 dV/dt (about 40 uA at tt) flows from the top plate through the other 510 units into their drivers. cdac_driver sizes the output devices with the weight from bit 4 up, so R C is about the same for every bit, and all bottom plates rise together by

    dV = I R C / Ctotal = 1 LSB x tau / T

where T is the time of the b0 ramp and tau is a driver's R C. The top plate rides on the bottom plates, so it overshoots by the same amount and returns with tau once the edge is over. Because T is close to tau, the overshoot is of the order of the step itself. The bottom plates of bits 1 to 3 bump less (b1 by 1.8 mV at tt), because their minimum drivers have a shorter R C. The reference plays no part: VREF at the array moves by 4 uV.

Three experiments on the comp_input bench at tt isolate this. With VREF from an ideal source the waveforms are unchanged. With every other bottom plate held by an ideal source and b0 still switched by its own driver, the overshoot disappears. With b0 driven by an ideal ramp, the bump scales exactly with 1/T, which gives tau = 0.10 ns.

| Run at tt | Top-plate overshoot | b8 bump | b7 bump | cin outside 0.1 LSB after the b0 edge |
|---|---|---|---|---|
| Bench as it stands | 0.78 LSB | 2.76 mV | 2.51 mV | 152 ps |
| VREF from an ideal source | 0.78 LSB | 2.76 mV | 2.51 mV | 152 ps |
| Other bottom plates held ideally | 0.00 LSB | none | none | 96 ps |
| b0 from an ideal 50 ps ramp | 2.27 LSB | 5.00 mV | 4.07 mV | 131 ps |
| b0 from an ideal 200 ps ramp | 0.61 LSB | 1.54 mV | 1.02 mV | 164 ps |

## Size at each corner

The table gives the comp_input bench at the five corners that the settle bench covers, with its own drivers (base) and with the other bottom plates held ideally (held). The residue is the top plate 2 ns after the b0 edge, against its value 3.8 ns after it.

| Corner | b0 rise, 10 to 90 % | Top overshoot | b8 bump | cin outside 0.1 LSB, base and held | input_settle figure | Residue at 2 ns |
|---|---|---|---|---|---|---|
| tt | 85 ps | 0.78 LSB | 2.76 mV | 152 and 96 ps | 0.154 ns | below 0.0001 LSB |
| slow_cold | 112 ps | 0.72 LSB | 2.59 mV | 200 and 150 ps | 0.201 ns | below 0.0001 LSB |
| fast_hot | 63 ps | 0.95 LSB | 3.14 mV | 117 and 73 ps | 0.118 ns | 0.0012 LSB |
| sf | 75 ps | 0.90 LSB | 3.01 mV | 140 and 96 ps | 0.141 ns | below 0.0001 LSB |
| fs | 97 ps | 0.69 LSB | 2.54 mV | 165 and 97 ps | 0.166 ns | below 0.0001 LSB |

The 0.0012 LSB at fast_hot is the same with the plates held, so it is the floating top plate's leakage at 85 C and not the bump.

In the converter the unit step is the tenth decision's, taken on one side only, and the settle bench strobes it 2.35 ns after the b0 edge at tt and 2.40 ns at fast_hot. A copy of the settle deck with the bottom plates saved shows the same mechanism there: bp8 and bp7 bump by 3.6 and 3.9 mV at tt and by 4.7 and 5.0 mV at fast_hot, and topp passes its final value by 1.3 LSB at tt and 1.8 LSB at fast_hot. Note that this step starts about 0.13 ns after clkc falls, so the comparator's reset edge adds its own small kick to the same waveform, and the two were not separated. At the strobe, topp is within 0.0013 LSB of its settled value and cinp within 0.0033 LSB at both corners. The settle bench's own residue at the strobes after the unit step (the tenth of each frame) is 0.0003 and 0.0004 LSB at tt and 0.0005 and 0.0028 LSB at fast_hot, against a worst figure of 0.012 LSB at tt and 0.019 LSB at fast_hot, which is the second decision's.

## Effect on the converter

The bump does not matter for the conversion, for these reasons:

- The network is linear and the top plate floats, so the bump moves no charge and leaves the settled value unchanged.
- It decays with about 0.1 ns, and the strobe comes 2 ns or more after the DAC edge.
- The comparator is held in reset from the falling edge until 0.4 ns after the next rising edge, so the preamplifier never evaluates while the bump lasts.
- A few mV on a bottom plate or the top plate brings no junction or switch near conduction.

The one figure that the bump moves is input_settle, because that row times a 1 LSB step from the b0 edge. The bump adds 44 to 68 ps to it (the difference between the base and held runs above), so between a quarter and two fifths of the figure is the bump and the rest is comp_input's own R C. The limit of 0.25 ns is still met at every corner, with 0.05 ns to spare at slow_cold.

## Fix

No fix is needed. If input_settle ever needs more margin, slow the edges of bits 0 to 2 by making their predrivers or output devices weaker, so that the ramp takes several tau. Their plates need only a few hundred ps of the 2 ns that the DAC has. Lowering the output resistance of the large drivers would also reduce the bump, but it costs area and predriver power for no gain at the strobe.

## Runs

All runs are hand-run copies of the project's benches, with more nodes saved and the measurements taken from the waveforms. No circuit or bench was changed.

- The comp_input bench's settling run (bootstrap_switch, cdac_array, cdac_driver, comp_input and the comparator as load, with the clock held in reset, and the top plate sampled at VCM then floating). At 22 ns, d0 steps from 0 to the supply through 100 ohm with a 50 ps edge, while b8 sits at VREF and bits 1 to 7 at VSS. It was run as it stands at all five corners, with the other bottom plates held by ideal sources at all five corners, and with VREF from an ideal source and with b0 from an ideal ramp of 50 ps and 200 ps at tt.
- The settle bench (the converter's analog path with the d_cosim view of sar_ctrl, q from an alternating pattern and the comparator clock held in reset), run as it stands at tt and fast_hot, and a copy that saves the bottom plates over the unit step of the second frame (140 to 150 ns) at the same two corners.

The settle bench was not run at slow_cold, sf or fs for this note. At those corners the bump's size comes from the comp_input bench alone.
