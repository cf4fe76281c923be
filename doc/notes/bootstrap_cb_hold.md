# Bootstrap switch: the boot capacitor's bottom plate at turn-on

When sample rises, MN9 pulls x down, MP6 turns on and g takes its charge from ct. That charge passes through CB and leaves cb through MN1, which the slow inverter MPJ and MNJ keeps on for about 150 ps after the edge. MN10 only takes cb over once g is a threshold above the input. cb was meant to stay at vss until then, so that MP3 never sees ct a full vdd above a gate still at 0 V.

MN1 does hold cb during the whole charge, but through its channel resistance. With MP6 at 2 um by 0.13 um, g rises from 0 to 1.2 V in about 0.1 ns at fast_hot, and cb dips 68 mV below vss while sbj is still at 1.19 V. MN9, with sample at vdd on its gate, then sees 1.378 V from gate to source. That is the term that the design review traced in boot_gate. A later release of MN1 does not cure it. Only a smaller current or a lower resistance does.

## Fix

MP6 keeps its width and has twice the length (2 um by 0.26 um). g now takes about 0.2 ns to reach 1.2 V, and the current through CB and MN1 is about half. MP6 still lets go of g at the sampling edge, but later, and its gate is twice the load on x. Two other sizes follow from that:

| Device | Before | Now | Reason |
|---|---|---|---|
| MP6 | 2 um by 0.13 um | 2 um by 0.26 um | half the charge current at turn-on |
| MN5 | 8 um | 10 um | MP6 feeds g for longer at the sampling edge, and MN5 rose to 1.509 V at ss, 1.32 V and -40 C without this |
| CB | 15.75 um square (375 fF) | 16.25 um square (396 fF) | the wider MN5 and the slower turn-on left the boost 6 mV lower at slow_cold |

The turn-on itself is not timing critical, because tracking lasts about 10 ns and the DAC returns 3.4 ns into it.

## Deck

The hand-run deck holds both bootstrap_switch instances with a cdac_array each, comp_input on each side with the comparator as the load on cin, and clock_gen. clock_gen makes sample, join and the comparator clocks from the 200 MHz clock, with sample_en and comp_en from ideal sources in the new frame, so sample is high for about 10 ns of each 60 ns frame. The inputs come through 50 ohm and alternate between 0.15 V and 1.05 V per frame on the P side (the N side is mirrored about 0.6 V), with two screen frames at 1.07 V, in which the switches keep tracking. The DAC is ideal. Bit 8 has its own source and the other eight bits share one, both with 50 ps edges. Each conversion brings the top plate to vcm, and the return to the reset code comes 3.4 ns into the next tracking phase. The supply ramps over 20 ns through 0.2 ohm onto 100 pF, as in the converter rig. The deck prints the largest gate to source, gate to drain and drain to source of every device after the first sampling edge, with the time of each peak, and the boost (g minus vin) and the top plate's tracking error 0.1 ns before each sampling edge. It was run at fast_hot, tt, slow_cold and at ss with 1.32 V and -40 C (slow_cold with vdd raised, written "ss 1.32 V" below).

## Attempts

Each row is one circuit in the deck at fast_hot, against the committed circuit. cb is its lowest value at turn-on. The other columns are the largest gate term of MN9, the largest gate term of the block leaving out MSW at the DAC return (see below), and MN5's drain to source.

| Attempt | cb | MN9 | Largest other term | MN5 | Kept |
|---|---|---|---|---|---|
| Committed circuit | -68 mV | 1.378 V | 1.378 V (MN9) | 1.315 V | |
| 1: MN1's gate from a NAND of sample and g, g passed to it through an NMOS whose gate is at vdd | -61 mV | 1.372 V | 1.379 V (MN1, cb under sbj) | 1.324 V | no |
| 2: slower fall of x, MN9 at 0.15 um by 0.5 um | -36 mV | 1.355 V | 1.374 V (x above vdd) | 1.334 V | no |
| 3: narrower MP6, 1 um and 0.5 um | -42 and -25 mV | 1.354 V and below | 1.372 V (sbj) | 1.347 and 1.376 V | no |
| 4: MN1 at 8 um with MPJ at 2 um and MNJ at 0.3 um | -37 mV | below 1.36 V | 1.397 V (MN8 and MN10, cb falls ahead of g at turn-off) | 1.175 V | no |
| 5: 3 kohm of rppd between MP6 and g | -37 mV | below 1.353 V | 1.372 V (sbj) | 1.364 V | no |
| 6: MP6 at 2 um by 0.26 um | -32 mV | below 1.354 V | 1.372 V (sbj) | 1.349 V | with the two changes below |
| 7: attempt 6 with MN5 at 10 um and CB at 16.25 um | -34 mV | 1.354 V | 1.372 V (sbj) | 1.317 V | yes |

Attempt 1 is the release driven from g. It leaves the dip as it was, because MN1 was already on through the dip. It also fails at slow_cold when combined with attempt 6: g through the NMOS reaches only vdd less a threshold with body effect, about 0.5 V, so the NAND's PMOS stays partly on, MN1 conducts while the switch tracks, and the top plate sat 7.9 mV below a 1.05 V input at the sampling edge. Attempts 2 and 3 lower the dip, but x then rises further past vdd at turn-on, because MN9's gate to drain capacitance kicks x while MN9 or the smaller MP6 gate holds it less. Attempt 3 also raised MN5 to 1.520 V at ss 1.32 V. Attempt 4 turns MN1 on harder at the sampling edge, and then cb falls faster than g. Attempt 5 gave 1.537 V across MN5 at ss 1.32 V, and 1.501 V with MN5 at 10 um. A NAND of sample and a locally delayed sample on MN1's gate was also tried. It took sbj's overshoot away, but its own delayed node swung 55 mV below vss and, with the stack swapped, 154 mV above vdd, so it was dropped.

## Results

The kept circuit in the deck, all figures after the first sampling edge:

| Figure | Corner | Before | Now |
|---|---|---|---|
| cb lowest | fast_hot | -68 mV | -34 mV |
| | tt | -53 mV | -43 mV |
| | slow_cold | -61 mV | -118 mV |
| | ss 1.32 V | -51 mV | -44 mV |
| MN9 gate to source | fast_hot | 1.378 V | 1.354 V |
| Largest gate term leaving out MSW at the DAC return | fast_hot | 1.378 V (MN9) | 1.372 V (MN1, sbj) |
| | tt | 1.256 V (MP6, x) | 1.252 V (MN1, sbj) |
| | ss 1.32 V | 1.393 V (MP6, x) | 1.386 V (MP6, x) |
| MSW gate to drain at the DAC return | fast_hot | 1.447 V | 1.448 V |
| | tt | 1.364 V | 1.364 V |
| | slow_cold | 1.290 V | 1.291 V |
| | ss 1.32 V | 1.479 V | 1.479 V |
| MN5 drain to source | fast_hot | 1.315 V | 1.317 V |
| | tt | 1.381 V | 1.377 V |
| | slow_cold | 1.416 V | 1.414 V |
| | ss 1.32 V | 1.484 V | 1.480 V |
| Boost at 1.05 V, lowest | slow_cold | 0.974 V | 0.974 V |
| | tt | 1.072 V | 1.074 V |
| | fast_hot | 1.162 V | 1.166 V |
| Tracking error 0.1 ns before the sampling edge at 1.05 V | slow_cold | -30 to -42 uV | -30 to -41 uV |
| | tt | -9 to -11 uV | -9 to -11 uV |

At slow_cold cb now dips further, because g rises more slowly than MNJ releases MN1, but with a 1.08 V supply the largest term there is MN9 at 1.197 V. The sampling instant and the pedestal were not measured for this change. MSW's size and every device on the top plate are unchanged. With the kept circuit, the comp_input bench gave 1620 ohm and 0.20 ns of settling into cin at slow_cold, and the settle bench gave 0.085 LSB at slow_cold, both within their rows.

## The DAC return while the switch tracks

The largest term in the deck, at every corner but slow_cold, is MSW's gate to drain 3.4 ns into tracking. The DAC's return to the reset code moves the top plate by the previous sample less vcm, while the switch is on and its gate sits a boost above the new input. With 0.15 V sampled and 1.05 V tracked, the top plate drops from 1.05 V to 0.63 V under a gate at 2.08 V, which puts 1.447 V across gate and drain at fast_hot and 1.364 V at tt. It comes from the frame, not from cb, and no change above moved it by more than 12 mV. Referring cb to both ends of the switch would halve the step seen by MSW but put the other half across its gate to source when the plate is kicked up, and it adds leakage and charge on the top plate. This was not tried. The convert bench's inputs stay within 0.225 V of vcm per side, so it sees about half this step.

## Whole converter

The convert bench was run once with the kept circuit, `signoff sim signoff/intrip.toml convert --corner fast_hot`. Its frame-timing measure (the loop over the frame ends) failed in that run, so signoff counted every convert row as not measured, but the bench still printed its device figures and codes. The committed circuit was not run in the convert bench with the new frame. Its last figure, in the old frame, was 1.375 V for boot_gate_v.

| Figure | fast_hot |
|---|---|
| boot_gate_v | 1.385 V (MSW gate to drain, then MN1 at 1.374 V) |
| boot_cascode_v | 1.306 V |
| input_gate_v | 1.353 V (MNJ, join above vdd) |
| input_cascode_v | 1.122 V |
| MN9 gate to source, larger of the two sides | 1.352 V |

The first conversion after the ramp, at -900 mV, read code 191, and the second, at the same input, read 51. Reset now holds the switches in tracking until the first sampling edge, so the boot capacitors are empty in that frame and the N-side switch, at 1.05 V, barely conducts. The hand-run deck shows the same first frame (boost 0.11 V and the top plate 0.29 V short of a 1.05 V input at fast_hot). The cause is the one in the design note on the first conversion after the supply ramp.

## What is left

boot_gate still misses at fast_hot. In this deck the next terms after MSW are feedthrough of sample's edges: sbj 52 mV above vdd at turn-on (MN1), x 39 mV above vdd (MP6 and MN8), sb 35 mV above vdd (MN4), and sample itself 24 mV above vdd from clock_gen at each sampling edge (MNI, 1.344 V). The last one sets a floor for boot_gate that no change inside bootstrap_switch can lower. The design note on the rail overshoot covers these edges.

comp_input was not changed. Its join switch is open while the DAC returns, so the frame adds no term there. At fast_hot the largest comp_input terms in the deck are join itself, 33 mV above vdd from clock_gen (MNJ, 1.353 V), then MP3 at 1.347 V (g 21 mV below vss as join rises) and sample (1.344 V). Any change inside comp_input would leave input_gate at clock_gen's 1.353 V.
