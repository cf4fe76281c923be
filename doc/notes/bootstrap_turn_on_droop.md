# Bootstrap switch: the boot capacitor's bottom plate dipped below vss at turn-on

The device-voltage prints of the convert bench now cover every device of bootstrap_switch. At tt they gave 1.58 V from gate to source on MN9 and 1.57 V on MP7, against the 1.32 V allowed, and a hand-run deck of the switch alone (bootstrap_switch driving a 2.1 pF top plate, a 100 ohm sample drive with 30 ps edges, inputs of 0.15 V and 1.05 V) gave 1.69 V at fast_hot.

The stress came at the start of tracking. When sample rises, MN1 lets go of cb at once, but MN10 only connects cb to the input once g has risen. In between, MP6 charges g from ct, ct droops by about 0.4 V, and the floating cb follows it to 0.37 V below vss, with MN9's gate already at vdd.

MN11, an NMOS from cb to the input gated by sample itself, now holds cb at the input from the first moment of tracking. The droop is gone (cb stays within 12 mV of vss). The dip used to overcharge the boot capacitor, because MP3 recharged ct while cb sat below vss, and without it the boost at slow_cold fell from 0.96 V to 0.89 V at a 1.05 V input. The boot capacitor therefore grew from 12 um to 15 um square (218 fF to 340 fF), which brought the boost back to 0.96 V, and the top plate tracks a 1.05 V step within 0.5 mV of the first cut at slow_cold in the same deck.

## Later change

MN11 lifted cb toward the input before g had started to rise, which put up to 1.66 V across MP3 from gate to drain at fast_hot at the start of tracking. MN11 has since been removed, and MN1 now lets go of cb only after g has risen past it. The design note on the bootstrap turn-off stress gives the runs.

The dip that was left after that, about 60 mV at fast_hot, came from MN1's channel resistance while g charged, not from an early release. MP6 is now longer, so g draws its charge more slowly. The design note on the boot capacitor's bottom plate at turn-on gives the runs.
