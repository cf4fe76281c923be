# comp_input: series switch gate to drain above 1.32 V

The series switch MSW of comp_input joins the comparator input cin to the top plate. Its gate is boosted by the boot capacitor CB, whose bottom plate cb was tied to cin through MN10. The convert bench at fast_hot printed input_vgd_max_v = 1.40 V at first and 1.55 V after the clock changes, against the 1.32 V allowed.

A hand-run deck showed the cause: bootstrap_switch with one cdac_array and its cdac_driver, comp_input, and the comparator as the load on cin, clocked with the converter's strobe, comparator reset and DAC step timing, at fast_hot with the input at 0.15 V and at 1.05 V. Gate to drain peaked at 1.54 to 1.58 V, as in the converter. The gate sat a boost of 1.16 V above cin. When the comparator resets, it kicks cin up by about 0.2 V, and the DAC step that follows 0.15 ns later drops the top plate by up to 0.5 V within 0.1 ns. The largest drops are the first step and the return to the reset code at the end of the frame, which comes while join is still high. cin follows the top plate only with MSW's time constant, so the gate stood up to 0.4 V more than the boost above the top plate. A cin reference alone cannot be mended by a smaller boost, because the boost at slow_cold would then drop below 0.8 V and the resistance above 3 kohm.

The boost is now referred to the top plate. MN10 connects the top plate to x, and x reaches cb through MN8 and MN9 while the switch is on. x sits at vdd while the switch is open, so MN10 has a negative gate to source voltage then and adds no leakage to the top plate at fast_hot. With the gate following the top plate, a DAC step leaves gate to drain at the boost. What remains is the strobe kick, which pulls cin down by about 0.16 V and raises gate to source by the same amount. CB is 5 um square (37 fF), so the boost is about 1.1 V at fast_hot and 0.92 V at slow_cold. MP6 is 1 um, so the gate keeps up with ct on fast steps.

MSW is now 1.2 um in two fingers with the drain shared on the top plate. That keeps comp_input's share of the top-plate capacitance as before, with MN10 at minimum width. The top_parasitic bench gives 6.59 to 6.62 fF at tt, slow_cold and fast_hot, against 6.55 to 6.59 fF before.

The comp_input bench gives about 1.9 kohm at slow_cold, against 1.5 kohm before. cin is lighter now that the boot capacitor no longer hangs on it, so a 1 LSB step settles into cin to 0.1 LSB in 0.20 ns at slow_cold, as before.
