# Bootstrap switch: MP3 and MN5 above their limits

While the switch is off, MP3 holds ct at vdd and MN1 holds cb at vss, so the boot capacitor stands at exactly vdd. MP3's gate is g and its drain is ct, so its gate to drain voltage stays within vdd only while g stays above cb. MP6 sees the same voltage from drain to source. Any edge that lets cb run ahead of g overstresses both devices, and at fast_hot and at ss with 1.32 V there is no margin at all. MN5, the cascode in the gate discharge, must also keep g minus g1 within 1.5 V at the sampling edge.

The convert bench gave 1.62 V (boot_gate) at fast_hot, 1.47 to 1.52 V at tt, sf and fs, and 1.56 V across MN5 at ss, 1.32 V and -40 C. The earlier reading put MP3's peak at the sampling edge. The hand-run deck below puts it at the start of tracking instead.

## Deck

bootstrap_switch drives a 2.1 pF top plate from a 50 ohm source. sample comes from a 100 ohm source with 30 ps edges, 6.6 ns high in a 20 ns period, after a 2 ns supply ramp. The input alternates between 0.15 V and 1.05 V from one frame to the next. An ideal switch returns the top plate to 0.6 V (vcm) in each hold, as the conversion does, and to 0 V before the last frame, so that the last frame tracks a 1.05 V step. The deck prints every device's gate to source, gate to drain and drain to source, as the largest over the whole run and separately within each turn-off edge and each turn-on edge. It also prints the tracking error just before the last sampling edge and the boost (g minus vin) there. A second deck ramps the input at plus and minus 50 mV/ns through each sampling edge, at 0.15 V and at 1.05 V. Half the difference of the held values, over the slope, gives the effective sampling instant (tracking lag included) and their mean gives the pedestal. The corners are tt, slow_cold, fast_hot, sf, fs and the crossing ss at 1.32 V and -40 C (wcs passives).

## What the deck showed

With the circuit as it stood before these attempts, the largest gate to drain of MP3 comes 43 ps after sample rises, with the input at 1.05 V: 1.66 V at fast_hot, 1.67 V at the ss crossing, 1.52 V at tt. MN11, gated by sample, lifts cb toward the input while MN1 is still on and before MP6 has started to charge g, so ct stands at cb plus vdd above a gate that is still at 0 V. Within the turn-off edges MP3 stays at 1.32 V or less at every corner. The earlier MN1 widening (3 and 6 um gave 1.50 and 1.43 V) helped only because a wider MN1 held cb down against MN11 at turn-on.

Removing MN11 alone brings back the dip that it was added for (cb 0.25 V below vss, 1.69 V across MN9 at fast_hot). cb must stay at vss until g has risen past it, and then follow g up. In that order MN10, gated by g, can only lift cb to a threshold below g.

## Attempt 2: MN1 on a slow-falling driver

MN11 was removed. MN1 (now 4 um) was moved to its own inverter from sample, MPJ (0.7 um) and MNJ (0.15 by 0.5 um), whose long NMOS lets sbj fall about 150 ps after sample rises, so MN1 holds cb at vss while g charges from ct. MN10 was widened to 4 um to take cb over from MN1 sooner. Because less of the boot charge is lost at turn-on, the boost is higher, and MN5 then reached 1.60 V at slow_cold. MN4 was cut to 0.5 um and MN5 widened to 8 um to hold MN5 down.

## Attempt 3: faster MN1 turn-on, original gate discharge

A stronger MPJ (1 um) turns MN1 on sooner at the sampling edge, so cb and ct come down while g falls. That relieves MN5 more than the MN4 and MN5 ratio does, so MN4 and MN5 went back to 1 um and 6 um and the sampling edge is as fast as before. The sample inverter MPI and MNI was halved (0.5 and 0.25 um), because with MN1 gone from sb its output overshot the rails by up to 0.14 V at the ss crossing. This is the committed circuit.

## Results of the hand-run deck

Largest gate to source or gate to drain of any device over the edges with the top plate starting from vcm, and MN5's drain to source over the whole run:

| Corner | Before | Attempt 2 | Attempt 3 | MN5 before | MN5 attempt 2 | MN5 attempt 3 |
|---|---|---|---|---|---|---|
| fast_hot | 1.656 | 1.397 | 1.394 | 1.376 | 1.334 | 1.345 |
| tt | 1.520 | 1.317 | 1.308 | 1.441 | 1.412 | 1.412 |
| slow_cold | 1.341 | 1.261 | 1.238 | 1.484 | 1.470 | 1.451 |
| sf | 1.492 | 1.316 | 1.312 | 1.460 | 1.407 | 1.414 |
| fs | 1.545 | 1.319 | 1.301 | 1.419 | 1.410 | 1.402 |
| ss, 1.32 V, -40 C | 1.668 | 1.456 | 1.418 | 1.557 | 1.514 | **1.517** |

The sampler in the same decks:

| Figure | Before | Attempt 2 | Attempt 3 |
|---|---|---|---|
| Tracking error after a 1.05 V step from 0 V, slow_cold | 44 uV | 22 uV | 18 uV |
| Boost at 1.05 V, slow_cold | 0.955 V | 0.974 V | 0.981 V |
| Boost in the first frame after the supply ramp (0.15 V), slow_cold | 0.878 V | not run | 0.926 V |
| Tracking error in that first frame, slow_cold | 52 uV | not run | 7 uV |
| Sampling instant at 1.05 V less at 0.15 V, fast_hot | 81 ps | 103 ps | 76 ps |
| Same, tt | 129 ps | 142 ps | 116 ps |
| Same, slow_cold | 273 ps | 259 ps | 227 ps |
| Pedestal at 1.05 V less at 0.15 V, fast_hot | 1.19 mV | 2.09 mV | 2.20 mV |
| Same, tt | 0.74 mV | 0.66 mV | 1.11 mV |
| Same, slow_cold | 0.81 mV | 1.13 mV | 0.72 mV |

The difference in sampling instant is mostly the tracking lag, which grows with the switch resistance at 1.05 V. Attempt 3 does not make it larger at any corner. The pedestal's spread with the input is larger at fast_hot and tt, because the wider MN10 and the higher boost inject more charge. max_error_lsb did not change in the convert bench, but the spread is not budgeted elsewhere, so you should read it in the model's sampler harmonics when those are built.

## Results of the convert bench

| Run | boot_gate_v | boot_cascode_v | max_error_lsb |
|---|---|---|---|
| Attempt 2, fast_hot | 1.371 | 1.337 | 2 |
| Attempt 2, tt | 1.270 | 1.412 | 1 |
| Attempt 3, fast_hot | 1.368 | 1.345 | 2 |
| Attempt 3, tt | 1.255 | 1.409 | 1 |

The runs were `signoff sim signoff/intrip.toml convert --corner fast_hot` and `--corner tt`, against 1.62 V at fast_hot and 1.47 to 1.52 V at tt, sf and fs before. startup_error_lsb is 0 in both runs of attempt 3. At fast_hot the terms above 1.32 V are 1.33 to 1.37 V on both sides. The largest is sample minus cb (1.368 V, terms 20 and 48), then sb and g1 (1.36 V), and sample itself, which comes from clock_gen and reaches 1.344 V from vss.

## What is left

Two misses are left after the two attempts. At fast_hot and at the ss crossing, both with vdd at 1.32 V, the largest terms are still 1.36 to 1.42 V (best figure 1.368 V in the convert bench at fast_hot and 1.418 V in the hand-run deck at the ss crossing). They come from the inverter outputs sb and sbj, which swing past a rail when sample's edge feeds through the inverters, from cb, which still dips about 50 mV below vss at turn-on, and at the ss crossing from the switch's own gate to drain while the top plate moves from vcm to 1.05 V. MN5 stayed within 1.5 V at the five corners but reached 1.517 V at the ss crossing in the hand-run deck (1.557 V before); the later change in the design note on the cascode stress (MN5 at 8 um, MN4 at 1.3 um, a 15.75 um boot capacitor) brought it to 1.474 V on the whole converter there, and moved the largest gate term at fast_hot from 1.368 V to 1.375 V. Every device is within 1.32 V at tt, slow_cold, sf and fs in the hand-run deck, and at tt in the convert bench as far as its term list reaches. The convert bench was run at fast_hot and tt only.

With the top plate starting from 0 V (a 1.05 V step) the switch's gate to drain reaches 1.55 to 1.73 V at every corner, because the gate is boosted before the channel has moved the top plate. The converter's top plate starts near vcm, so the convert bench does not see that case.

The convert bench's term list names the devices of the circuit before attempt 2. Terms 4 and 5 (MN1) read sb where MN1's gate is now sbj, terms 24 and 25 belong to MN11, which is gone, and MPJ and MNJ are not in the list.

## Later change

MP6 is now 0.26 um long, MN5 10 um wide and the boot capacitor 16.25 um square, which halves cb's dip at turn-on at fast_hot and leaves MN5 and the boost at slow_cold as they were. The design note on the boot capacitor's bottom plate at turn-on gives the runs.
