# comp_input: series switch gate to drain above 1.32 V

The series switch MSW of comp_input joins the comparator input cin to the top plate. Its gate is boosted by the boot capacitor CB, whose bottom plate cb was tied to cin through MN10. The convert bench at fast_hot printed input_vgd_max_v = 1.40 V at first and 1.55 V after the clock changes, against the 1.32 V allowed.

A hand-run deck showed the cause. It held bootstrap_switch with one cdac_array and its cdac_driver, comp_input, and the comparator as the load on cin, clocked with the converter's strobe, comparator reset and DAC step timing, at fast_hot with the input at 0.15 V and at 1.05 V. Gate to drain peaked at 1.54 to 1.58 V, as in the converter. The gate sat a boost of 1.16 V above cin. When the comparator resets, it kicks cin up by about 0.2 V, and the DAC step that follows 0.15 ns later drops the top plate by up to 0.5 V within 0.1 ns. The largest drops are the first step and the return to the reset code at the end of the frame, which comes while join is still high. cin follows the top plate only with MSW's time constant, so the gate stood up to 0.4 V more than the boost above the top plate. A smaller boost alone cannot mend this, because the boost at slow_cold would drop below 0.8 V and the resistance would rise above 3 kohm.

## Fix

The boost is now referred mainly to the top plate. MN10 connects the top plate to x, and x reaches cb through MN8 and MN9 while the switch is on. With the gate following the top plate, a DAC step leaves gate to drain at the boost. x sits at vdd while the switch is open, so MN10 is held off below zero gate to source voltage and adds no leakage to the top plate at fast_hot. MN10 is a minimum device.

A top-plate reference alone failed at slow_cold. There the comparator's reset kick is 0.35 V and lasts about 0.3 ns, and a gate that ignores cin gives MSW too little drive to take the kick away. cin reached 1.38 V in the convert bench, which put 1.38 V across MNR's gate and drain. MN12, a 0.15 um by 0.4 um device from x to cin, pulls the reference slowly toward cin. It follows the long kick at slow_cold but not a 0.1 ns DAC step.

CB is 5 um square (37 fF), so the boost is 1.07 V at fast_hot and 0.89 V at slow_cold. MSW is 1.4 um in two fingers with the drain shared on the top plate, MP6 is 1 um so the gate keeps up with ct on fast steps, and MP3 is 2 um (see the note on the join dip).

## Results

| Figure | Before | After |
|---|---|---|
| MSW gate to drain, convert bench, fast_hot | 1.55 V | 1.30 V |
| MSW gate to source, convert bench, fast_hot | 1.25 V | 1.14 V |
| Largest cin, convert bench, slow_cold | 1.21 V | 1.315 V |
| Top-plate capacitance outside the array, top_parasitic bench | 6.55 to 6.59 fF | 6.70 to 6.75 fF |
| Resistance at 0.6 V, comp_input bench, slow_cold | 1.52 kohm | 1.63 kohm |
| 1 LSB settling into cin to 0.1 LSB, comp_input bench, slow_cold | 0.19 ns | 0.19 ns |

The committed circuit adds MN12, a long (0.4 um) minimum-width NMOS from x to cin gated by g, which pulls the gate toward cin slowly, so that it rides the comparator's long reset kick at slow_cold but not a 0.1 ns DAC step, and widens MSW to 1.4 um. The CI run of 2026-12-25 gives a series resistance of 1.58 kohm at slow_cold, a 1 LSB step into cin in 0.20 ns, and 6.70 to 6.75 fF of top-plate capacitance outside the array. The largest voltage across any comp_input device is 1.29 to 1.31 V at tt, slow_cold and fs, but still 1.33 V at sf and 1.36 V at fast_hot (input_gate, on the pending list).
