# DAC return edge: shaping it with the park devices

In the 60 ns frame the DAC returns from the final code to the reset code on park, about 0.9 ns after the rising edge of T0, while the sampling switches conduct. The return moves each top plate by the previous sample less vcm. On the side whose previous sample was low and whose new input is high, bits 7 to 0 fall and push the plate down while MSW's gate sits near the new input plus vdd, so MSW's gate to drain voltage grows. The idea tried here was to slow the return edge alone by weakening the park devices, so that the switch can hold the plate near its input while the DAC moves. The decision path devices were left as they are.

Only XMPK7 to XMPK0 (park_b, pulling db high on its own) act on the stressing edge. XMNK8 raises bit 8, which moves the plate up while the input on that side is low, so it only lowers MSW's terms. XMPK8 and XMNK7 to XMNK0 sit in the decision stacks and were not touched.

No attempt met both the stress and the tracking requirements, so cdac_driver is unchanged.

## Deck

Both bootstrap_switch instances drive their cdac_array from 50 ohm sources, with comp_input on each top plate and both cdac_driver instances fed by ideal sources with 80 ps edges. Supply, reference and common mode come from the same networks as the converter rig. The frames start at 40, 100, 160 and 220 ns (rising edge of T0). sample rises at the falling edge of T11 and falls at the falling edge of T1. join falls 0.2 ns before sample rises and rises 0.8 ns after the sampling edge. park rises 0.7 ns after the rising edge of T0 and falls 0.7 ns after that of T1. p, t and the decisions clear 0.7 ns after the falling edge of T0 and step at the falling edges of T2 to T10, as sar_ctrl steps them. The input alternates between plus and minus full scale (vcm plus or minus vref/2 on each side), and each frame's decisions are the ones that full scale gives. A second deck keeps the DAC at the reset code throughout and is otherwise the same.

The deck prints, for every bootstrap_switch device on both sides, the largest gate to source and gate to drain voltage from 96 ns to the end (three returns). It also prints MSW's gate to drain within each return window, from 0.5 ns before the T0 edge to the sampling edge. The plate error is the differential top plate voltage at the start of each sampling edge less the same voltage in the deck without a return, and the worst of the three edges is given. The start of the edge was used because the turn-off transient that follows moved the value by up to 20 uV between runs at the configuration's tolerance (reltol 1e-4). A rerun with reltol 1e-5 agreed within 1 uV. The runs used signoff's models and corners through a configuration that includes the project's own.

## Return as it stands

| Corner | MSW gate to drain in the return windows | Largest other term | Plate error at slow_cold |
|---|---|---|---|
| fast_hot | 1.403 V | 1.355 V (MN9 gate to source) | |
| tt | 1.299 V | 1.242 V (MP6 gate to drain) | |
| slow_cold | 1.183 V | 1.186 V (MN9 gate to source) | 0.089 LSB |

An earlier hand deck with alternating full-scale inputs gave 1.447 V at fast_hot and 1.364 V at tt. Its stimulus differs from this one, so its figures should not be compared with these. At fast_hot the plate on the stressing side dips from 1.1 V to 0.76 V. Bit 7's plate is at half swing 0.89 ns and within 5 % of its final level 1.25 ns after the T0 edge. At slow_cold the figures are 1.14 ns and 1.68 ns.

The 0.089 LSB at slow_cold comes almost entirely from the stressing side (150 uV against 25 uV on the other side). MSW's resistance is highest with its input at 1.1 V, and the plate settles there with a time constant of about 0.75 ns. The unchanged return therefore already uses nine tenths of the 0.1 LSB budget. Each 0.1 ns by which the return's middle moves later at slow_cold adds about 12 % to the error.

Only MSW's gate to drain (and by a few mV MPJ's and MNJ's gate to drain) responds to the return. Every other term at fast_hot (MN9, MP6, MN8, MP3, MN1, MN4, MN5 and MP11, 1.345 to 1.355 V here with an ideal sample edge) comes from the sample edges and the boost. Removing the return's term entirely would not bring boot_gate to 1.32 V.

## Attempts

Each attempt resized only the devices named, with the same deck at each corner. The columns give MSW's gate to drain in the return windows and the plate error at slow_cold.

| Attempt | fast_hot | tt | slow_cold | Plate error |
|---|---|---|---|---|
| As it stands | 1.403 V | 1.299 V | 1.183 V | 0.089 LSB |
| XMPK7 to XMPK0 at 0.15 um by 2 um | 1.399 V | not run | not run | not run |
| XMPK7 to XMPK0 at 0.15 um by 0.3 um | 1.230 V | 1.170 V | 1.100 V | 0.822 LSB |
| XMPK7 to XMPK0 at 0.15 um by 0.6 um | 1.288 V | not run | not run | not run |
| XMPK7 to XMPK0 at a quarter of their width | 1.356 V | 1.253 V | 1.154 V | 0.150 LSB |
| XMPK7 to XMPK0 at half their width | 1.384 V | 1.283 V | 1.176 V | 0.108 LSB |
| XMPK7 to XMPK0 at three quarters of their width | 1.396 V | 1.293 V | 1.181 V | 0.095 LSB |
| XMPK7 alone at a quarter (bit 7 after bits 6 to 0) | 1.324 V | 1.218 V | 1.123 V | 0.129 LSB |
| XMPK7 alone at half | 1.375 V | 1.275 V | 1.172 V | 0.099 LSB |
| XMPK6 to XMPK0 at half (bits 6 to 0 after bit 7) | 1.382 V | 1.280 V | 1.174 V | 0.099 LSB |
| XMNK8 at 6 um | 1.403 V | 1.298 V | 1.183 V | 0.088 LSB |
| XMNK8 at 6 um, XMPK7 to XMPK0 at twice their width | 1.417 V | 1.309 V | 1.186 V | 0.080 LSB |

The 2 um and 0.6 um long devices are too weak to bring db past the output stage's threshold before t clears 0.7 ns after the falling edge of T0. XMPT then completes the return at full speed, with bit 7 at half swing 3.35 ns after the T0 edge instead of 0.89 ns. The 0.3 um long device gives the intended shape at fast_hot. db7 ramps from the park edge, and the Miller capacitance of the output stage spreads bit 7's fall over about 1.5 ns, with half swing at 2.61 ns. At slow_cold the same device is too slow, and the return is again completed by XMPT (half swing at 3.50 ns).

Splitting the return between bits works well at fast_hot, because two half kicks each leave a smaller dip than one whole kick. It costs as much at slow_cold as slowing every bit.

## Why the edge cannot be shaped within the budget

The park devices are slower at slow_cold than at fast_hot, by about 2.2 times in these runs (halving XMPK7 moved bit 7's half swing by 0.08 ns at fast_hot and 0.18 ns at slow_cold). A shape slow enough to matter at fast_hot, where the switch time constant is about 0.45 ns, delays the return at slow_cold by more than the 0.1 ns or so that the budget leaves. Of the attempts that held 0.1 LSB, the two at 0.099 LSB gave the largest drops (28 mV and 21 mV at fast_hot) and left no tracking margin. Three quarters of the width gave 7 mV. Neither lowers any other term, so boot_gate would stay above 1.32 V. A corner-independent shape needs a slope set by something other than a transistor's drive, for example a reference current or a timing edge from the clock, which lies outside these devices.

## The unchanged return at the logic's own park delay

The deck above puts park's half swing 0.74 ns after the rising edge. The cosim_delay bench at slow_cold puts it at 0.79 ns for park and 0.85 ns for park_b on the d_cosim view of sar_ctrl. The unchanged circuit gives these plate errors at slow_cold when only park and park_b are moved in the deck:

| park and park_b at half swing after the edge | Plate error at slow_cold |
|---|---|
| 0.74 ns | 0.089 LSB |
| 0.85 ns | 0.103 LSB |
| 0.94 ns | 0.115 LSB |

At the logic's own delay the unchanged return is therefore already at the 0.1 LSB limit in this deck, before any shaping. You should check this on the whole converter with the routed logic at slow_cold.

## Not run

The settle bench was not rerun, because no change was kept. The convert bench was not run. The cosim_delay bench was run once, at slow_cold (0.853 ns, unchanged circuit), for the park delay above. The attempts were simulated only at fast_hot, tt and slow_cold.
