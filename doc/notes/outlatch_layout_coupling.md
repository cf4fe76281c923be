# comp_outlatch layout: wires coupled into the held state and qb

The first drawing of comp_outlatch ran every net between columns on a metal3 track in the channel between the rows. q and qb ran side by side to ports on the right edge. The state track lay next to the nq track, and the phi_t and phi_tb tracks crossed every state vertical on their way to the test transistors. It passed DRC and LVS, but extraction gave 3.2 fF from q to qb, 2.3 fF from nq to state, and 0.66 fF and 0.40 fF from phi_tb and phi_t to state. In a screen_good deck at fast_hot without mismatch, the phi_t edges then took the held state 15 mV below vss. In screen_good at fast_hot on the extracted cell, stress_max_v rose to 1.38 to 1.43 V, from 1.34 to 1.38 V on the schematic.

The drawing now keeps these nets apart:

- The control inverter sits left of the sampler, so the state track from the sampler to the hold capacitors and the switches crosses no other wire.
- phi_tb runs to the test transistor below the nmos row and to the sampler above the pmos row. phi_t runs to the test transistor above the pmos row. nq reaches the switches above the pmos row. None of these runs crosses a state wire.
- The q port is on the left edge and the qb port on the right edge below the nmos row, so the two tracks never run side by side.
- The sampler gates leave on the qb side of the sampler.

Extraction now gives 0.65 fF from q to qb, 0.43 fF from nq to state, and 0.28 fF and 0.15 fF from phi_tb and phi_t to state. In the same deck the held state now goes at most 7 mV past a rail. Over 30 mismatch samples on the extracted cell, stress_max_v is 1.35 to 1.36 V at fast_hot and 1.17 to 1.19 V at slow_cold.
