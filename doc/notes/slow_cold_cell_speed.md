# Kit standard cells at slow_cold: the pivot threshold

The logic_delay testbench simulates the synthesised sar_ctrl on sg13g2_stdcell transistors, driving two cdac_driver and cdac_array copies as in the converter, for 21.5 ns. It prints dac_delay_ns, the delay from the clock pin's falling edge to the last DAC pin edge, and fails when any of the six DAC edges or the enable edge was not measured. At tt the deck ran in about a minute, but at slow_cold (ss, 1.08 V, -40 C) it took 39.5 minutes on one core.

## Cause

The slowness is in the linear solver, not in convergence or step control. Hand-run copies of the flattened deck with `rusage all` after the first 0.2 ns give exactly the same counts at both corners (355 iterations for the operating point, 116 transient iterations, no rejected timepoints), but very different matrices.

| corner | equations | entries | fill-in | factor time | analysis time |
|---|---|---|---|---|---|
| tt | 10146 | 53530 | 17760 | 1.3 s | 8.6 s |
| slow_cold | 10146 | 53530 | 293646 | 418 s | 506 s |

Sparse 1.3 accepts a pivot only if it is larger than pivtol, 1e-13 S by default. At -40 C in ss, the nodes that only leakage holds, such as the node between two off transistors of a stack, have less conductance than that to the rest of the circuit. The operating point shows many of them at intermediate voltages (0.89 V, 0.2 V, 0.07 V). Their diagonal entries are refused as pivots, and the ordering that is chosen instead fills the matrix 17 times over. The transient keeps that ordering, as its factor time per iteration (0.5 s) stays close to that of the operating point, so every one of the run's few thousand factorisations pays for it. At tt the same nodes leak enough to pass the threshold.

The operating-point fill-in falls back to the tt value for any pivtol from 1e-14 down (18078 at 1e-14, 17538 at 1e-16, 17210 at 1e-20). Lowering the relative threshold instead (`pivrel=1e-6`) did not help, because that operating point had not finished after 8 minutes, longer than the 6 minutes it takes with the defaults. The 511 cap_cmim units per array, the timestep and the gmin stepping are not the cause, since they are the same at tt.

## Fix

The deck sets `.option pivtol=1e-20`, six decades below the knee, where the fill-in no longer depends on it. The relative threshold (pivrel, 1e-3) still guards every pivot's size against its column, so the solution is unchanged. With the factorisation cheap again, the deck no longer overrides reltol and runs at the configuration's `method=gear reltol=1e-4`. No circuit, stimulus or measure was changed.

| corner | deck | dac_delay_ns | dac_delay_min_ns | enable_delay_ns | wall time |
|---|---|---|---|---|---|
| slow_cold | before (reltol=1e-3) | 0.74727 | 0.63261 | 0.65458 | 39 min 34 s |
| slow_cold | pivtol, reltol=1e-3, hand-run | 0.74727 | 0.63261 | 0.65458 | 1 min 15 s |
| slow_cold | after (pivtol, reltol=1e-4) | 0.74713 | 0.63371 | 0.65556 | 1 min 29 s to 1 min 42 s |
| tt | before (reltol=1e-3) | 0.47799 | 0.40589 | 0.41540 | 1 min 2 s |
| tt | after (pivtol, reltol=1e-4) | 0.47229 | 0.40130 | 0.41088 | 1 min 31 s |
| tt | pivtol, reltol=1e-5, hand-run | 0.46894 | 0.39803 | 0.40884 | 2 min 28 s |
| fast_hot | before, hand-run | 0.34061 | 0.28963 | 0.29772 | 1 min 0 s |
| fast_hot | pivtol, reltol=1e-3, hand-run | 0.34061 | 0.28963 | 0.29772 | 57 s |
| fast_hot | after | 0.33235 | 0.28216 | 0.29103 | 1 min 31 s |
| sf | before, hand-run | 0.46530 | 0.39140 | 0.41150 | 59 s |
| sf | after | 0.45903 | 0.38668 | 0.40677 | 1 min 31 s |
| fs | before, hand-run | 0.48832 | 0.41900 | 0.41957 | 1 min 6 s |
| fs | after | 0.48332 | 0.41421 | 0.41456 | 1 min 24 s |

The rows not marked hand-run were run with `signoff sim signoff/intrip.toml logic_delay --corner CORNER`, and the hand-run ones are copies of the deck that it wrote, each on one core. The pivot threshold alone leaves every figure unchanged to five digits, at slow_cold and at fast_hot. The figures move with reltol, by 0.02 % at slow_cold but by 1.0 % at fs, 1.2 % at tt, 1.3 % at sf and 2.4 % at fast_hot from 1e-3 to 1e-4. At tt a further 0.7 % follows at 1e-5, so the tighter tolerance is the more accurate one. If you need the old figures exactly, put back `.option reltol=1e-3` beside the pivot threshold, which brings slow_cold to 1 min 15 s.

## Other decks on kit cells

The power and convert_synth testbenches simulate the whole converter with the routed logic on the same kit cells, so they meet the same threshold at slow_cold. Both also take their operating point with every supply at 0 V at the start of the ramp, where almost every node is held only by leakage. A hand-run copy of convert_synth at slow_cold over its first 5 ns gave the following.

| pivtol | fill-in | factor time | transient time | wall time |
|---|---|---|---|---|
| 1e-13 (default) | 141892 | 367 s | 32.0 s | 7 min 34 s |
| 1e-20 | 11908 | 6.4 s | 3.6 s | 45 s |

Both runs took the same 229 transient iterations over 83 timepoints. The transient part ran 9 times faster and the operating point 11 times faster, so `.option pivtol=1e-20` should bring a slow_cold run of either deck down to roughly a tenth of its present time. The power deck itself was not run, and neither deck was run to its end. Their reltol=1e-3 overrides were added for speed and can then be reconsidered, since in logic_delay the figure at tt moves by 1.2 % between 1e-3 and 1e-4.
