# Bootstrap gate-discharge cascode above 1.5 V

The gate of each bootstrapped switch is discharged through MN4 and a cascode MN5 whose gate sits at vdd. The first whole-converter run, `signoff sim signoff/intrip.toml convert --corner tt`, printed boot_cascode_vds_max_v = 1.65 and input_cascode_vds_max_v = 1.59, over the 1.5 V allowed across a channel.

Two causes showed up. While the switch is on, the node between the two devices (g1) floats and is only pulled up through MN5's subthreshold current. A small PMOS (MP11) now parks g1 at vdd while the switch is on, but the next tt run still printed 1.66 V. A hand-run deck of the switch alone (bootstrap_switch driving a 2.1 pF top plate from a 50 ohm source, sample from a pulse source, tt) put the peak 30 ps after the sampling edge: MN4 pulled g1 to ground faster than MN5 could discharge the boosted gate. With MN4 at 1 um and MN5 at 6 um, the same deck gives 1.42 V at tt, 1.47 V at slow_cold and 1.35 V at fast_hot. comp_input's series switch uses the same ratio.
