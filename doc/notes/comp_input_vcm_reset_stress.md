# comp_input's VCM reset NMOS at a full-scale first decision

When the convert bench's first frame took an input at the centre of code 1021 (design note on the first frame after reset), comp_input's input_gate figure at slow_cold rose from 1.315 V, with the old first input at -899 mV, to 1.382 V, past the 1.32 V row. The worst term was XMNR, the NMOS of cin's VCM reset, from gate to drain.

## Cause

The deck: the convert bench at slow_cold (whole converter on transistors, extracted comparator core, sar_ctrl through d_cosim), a hand-run copy stopped at 50 ns that saved comp_input's nodes. At the falling edge of T2 of the first frame the comparator is reset, and the reset kicks cin upward through the input pair. cin rose from 1.06 V at 45.6 ns to 1.382 V at 46.06 ns while the top plate stayed at 1.07 to 1.10 V behind the series switch's 1.6 kohm. XMNR's gate (sample) was at 0 V, so its gate to drain term was cin itself. With a full-scale input the top plate starts the conversion at 1.07 V, 50 mV above its level with the -899 mV input, and the kick comes on top of it. At fast_hot the same term stays under the figures of the local phase inverters, which set input_gate there.

## Fix

XMNR is split into two NMOS in series: XMNC, next to cin, with its gate at vdd, and XMNR, gated by sample, next to vcm. XMNC is always on, so the node between them follows cin only up to about a threshold below vdd, and XMNR's drain stays there when cin is kicked past the rail. Both are 4 um wide, twice the single 2 um device, so the path conducts about as before while cin is reset to VCM; XMPR still shares the load.

## Figures

The same convert bench, `signoff sim signoff/intrip.toml convert --corner CORNER`, on a copy of the tree with the change, 2026-12-26:

| Corner | input_gate before | after | Worst term after |
|---|---|---|---|
| slow_cold | 1.382 V, missed | 1.303 V, met | none above 1.32 V |
| fast_hot | 1.358 V, missed | 1.356 V, missed | XMPS and XMNS, cin's local sample inverter, gate to drain |

The codes were the same at both corners (startup 1 and 2 LSB, worst code error 1 and 2 LSB). The comp_input bench at slow_cold gave input_ron 1608.8 ohm (1620.0 before) and input_settle 0.2018 ns (0.2012 ns before). input_gate stays on the pending list for fast_hot, whose terms are those of its earlier attempts.
