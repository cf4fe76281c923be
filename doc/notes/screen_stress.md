# Screen: the held state and the test stacks swing past the rails

The screen of comp_outlatch must keep its held state between the rails and every screen device (the control inverter, the sampler, both series switches, MTP and MTN) within 1.32 V gate to source and gate to drain. At fast_hot the supply itself is 1.32 V, so any swing past a rail counts. The screen_good bench prints the largest of these voltages as stress_max_v.

In the first cut, MTP and MTN sat on nq with their switches at the rails, MTP was 2u/1u and the sampler was 0.3u. A screen_good deck at fast_hot without mismatch showed three causes. The phi_t edges coupled through the sampler onto the held node, which reached 1.327 V and -10 mV. The long test transistors dumped their channel charge into the floating node between each test transistor and its switch, so that node reached 1.82 V and -0.09 V on the p side and -0.47 V on the n side, which put 1.40 V across the gate and drain of the switches. With a test transistor on nq, each write of the latch also coupled nq into phi_t and put up to 1.39 V across MTP and MTN. stress_max_v came to 1.39 to 1.42 V over 30 mismatch samples at fast_hot and 1.27 to 1.28 V at tt.

The fix keeps the steered pair and changes the stacks and the sampler:

- Each switch now sits on nq and each test transistor at its rail. The switch gate is the held state, which follows nq, so the device on nq never has a gate at the opposite rail.
- MTP is 0.7u/0.15u and MTN 0.35u/0.25u, so their channel charge is about a twentieth of what it was. The short devices also track the branches over the corners better than the long ones did.
- The sampler is at minimum width, and the hold capacitor is split into an NMOS half to vss and a PMOS half to vdd. An NMOS capacitor holds little charge while the state is low, so the low state used to take the larger kick.

scripts/screen.tcl now follows each test transistor through its switch to find the storage node, because the test transistors no longer touch it.

After the fix the screen search gives 4.8 to 12.6 kohm for the n branch and 5.3 to 10.2 kohm for the p branch over the five corners. screen_good holds in 30 of 30 samples at every corner. stress_max_v is 1.13 to 1.15 V at slow_cold and 1.22 to 1.27 V at tt, sf and fs.

At fast_hot stress_max_v is still 1.34 to 1.38 V, so that row is not met. In every sample the largest voltage is across the sampler, between qb and phi_t or phi_tb, at the start of a write. The fast comparator edges carry qb up to 50 mV past a rail through the qb inverter's own gate to drain capacitance. The sampler is on at that moment, with its gates at the rails. No size change removes this, because any device with its gate at a rail and its channel on a latch node sees that node's swing past the other rail. In the same deck without mismatch, the phi_t edges now take the held state at most 3 mV past a rail, against 10 mV before.
