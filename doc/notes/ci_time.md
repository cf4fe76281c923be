# CI time

## Failure

The clean-clone CI run of commit bebc871 took 43 minutes 36 seconds on 8 cores, about 220 core-minutes, against the plan's aim of 30 minutes (finding 29 of the design review). The aim is also the last open part of the issue on the converter's worst cases. Its user time was 219 minutes over 43.6 minutes of wall time, so on average only five of the eight cores were busy: the run waited on a few long runs at its end. In that run the steps rows were started about 23 minutes in, screen_frame ran for 17.1 minutes, and the planted boot_cap_small fault ran the model bench again at five corners after the spec group.

## Attempts

### First attempt: pivot threshold and binding corners

Made in the same issue, before the CI run above. convert took the lower pivot threshold of logic_delay (`.option pivtol=1e-20`), which cut a slow_cold run from 18.9 to 17.0 minutes of CPU time with the same codes and figures, and each new row of the issue runs at its binding corner only, with the reason in the row. The benches were also listed longest first in the configuration, which changed nothing: the order in which signoff started the runs followed the rows, not the benches. The CI run of bebc871 above is the figure after this attempt: 43 minutes 36 seconds.

### Second attempt: where the time goes, and the benches that waited on a step cap

A copy of the convert deck that signoff wrote at tt, cut to its first 150 ns and ended with `rusage all`, was run by hand on one core with a few changes. ngspice spent 87 % of the transient time evaluating devices, in 53,272 Newton iterations over 15,856 timepoints, 27 % of them rejected. The step was set by the error control, not by the 100 ps cap: in the copy with `set xtrtol=7` below, a 400 ps cap lowered the count of timepoints by only 3 %.

| Change to the 150 ns copy | Newton iterations | Kept |
|---|---|---|
| none | 53,272 | |
| the array as one kit capacitor per bit with m= | 53,380, about 12 % less time | no: the array stays as the repeated units it will be drawn with |
| `.option itl4=40` | 53,272 | no effect |
| `.option maxord=4` | 53,272 | no effect |
| `set xtrtol=3` | 40,313 | see below |
| `set xtrtol=7` | 31,693 | see below |

ngspice lowers trtol from its default of 7 to 1 for the whole circuit once any XSPICE device is in it, here the d_cosim view of sar_ctrl; `set xtrtol=7` keeps the default. The whole convert deck at tt with `set xtrtol=7`, run with `signoff sim signoff/intrip.toml convert --corner tt` beside another run of the same bench without it, gave the same nine codes, with the sampled inputs within 10 uV, but moved the device-voltage peaks: boot_cascode_v 1.3693 to 1.3600 V, input_gate_v 1.2903 to 1.2862 V, input_cascode_v 1.1765 to 1.1569 V, soa_v 1.4982 to 1.4932 V and boot_gate_v 1.2673 to 1.2678 V. A coarser time step that lowers a peak would ease the device-voltage rows, so convert, power and steps keep trtol 1. It went only into the benches whose figures are not peaks, one bench at one corner against the same bench without it:

| Bench, corner | Figure without | Figure with | Run time without | Run time with | Kept |
|---|---|---|---|---|---|
| settle, slow_cold | 0.0943 LSB | 0.0933 LSB | 266 s | 161 s | yes |
| screen_frame, slow_cold | 0 wrong reads, the same eight codes | 0 wrong reads, the same eight codes | 339 s | 229 s | yes |
| cosim_delay, slow_cold | 0.85284 ns | 0.85737 ns | 52 s | 35 s | no: a delay 5 ps nearer its limit for 1.5 core-minutes in all |

Two benches left the time step capped at their print step, which ngspice takes as the cap when none is given:

| Bench, corner | Deck | Figure before | Figure after | Time before | Time after |
|---|---|---|---|---|---|
| model, slow_cold | the sampler deck capped at 100 ps as in the converter benches, not 10 ps | sndr 59.338 dB, sfdr 65.978 dB, hd3 -67.79 dBc | sndr 59.325 dB, sfdr 65.861 dB, hd3 -67.54 dBc | sampler deck 130 s, bench 197 s | sampler deck 48 s, bench 137 s |
| offset, tt | each search step capped at 20 ps, not 2 ps | threshold without mismatch 1.575 mV; sigma of 40 samples 2.03 mV in the CI run of bebc871 | 1.575 mV; sigma 2.026 mV over the same 40 seeds | 23.6 s a run | 5.4 s a run; 40 samples in 3.7 run-minutes, against 12.3 in the CI run of bebc871 |

With the sampler capped at 100 ps the 33 held samples moved by at most 79 uV (0.04 LSB), most on the falling slope of the tone. The planted boot_cap_small fault still fails sndr with the capped sampler: 28.67 dB at tt, against at least 54 dB.

logic_delay was tried too and left as it is. At slow_cold a 200 ps cap in place of its 20 ps print step took 15,010 Newton iterations in place of 17,040 and moved dac_delay_ns from 0.77056 to 0.77036 ns; reltol 1e-3 took 11,522 and moved it to 0.77248 ns, but the design note on kit cell speed at slow_cold chose reltol 1e-4 for its accuracy at the other corners.

Last, the rows of this design's own review were put in the order of their runs' length, steps and screen_frame first, so that the longest single runs start early instead of after 23 minutes.

The bench run times in this attempt were taken with other runs of this work on the machine, and the comparisons are between runs made side by side. The CI run that follows this attempt gives its wall time and each bench's core-minutes in the closing note of the issue and in signoff/pending if the aim is still missed.

## Result

The clean-clone CI run of commit 8dd0949 (`env -i` with PATH, PDK_ROOT, FLOW_HOME and an empty HOME, then `bash .ci/run`) passed in 28 minutes 0 seconds on 8 cores, with 175 minutes of user time and 1.2 of system time. The packages and the build took 1.2 minutes, the spec group of `signoff run signoff/intrip.toml` 20.9 minutes and its planted faults 5.8 minutes; `signoff run signoff/core.toml` ran beside it and ended SIGNOFF PASS. signoff/intrip.toml ended SIGNOFF OPEN with the same 31 of 36 rows met and the same five misses, at the figures that the pending list gives, and its three planted faults were caught.

Minutes of each bench in that run, the sum of its runs, each run on one core (screen_frame runs its three cases side by side, one core each):

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| convert | 5 | 72.1 | 15.7 at slow_cold |
| logic_delay | 5 | 24.0 | 4.9 at slow_cold |
| settle | 5 | 15.1 | 3.2 at slow_cold |
| steps | 1 | 11.5 | 11.5 at fast_hot |
| power | 1 | 11.1 | 11.1 at tt |
| model | 5 | 9.9 | 2.1 at sf |
| model, planted boot_cap_small fault | 5 | 9.6 | 2.1 at fs |
| screen_frame | 3 cases | 9.3 | 4.1, the good latch, at slow_cold |
| cosim_delay | 5 | 4.8 | 1.0 at fs |
| offset | 40 | 3.3 | 0.15 |
| screen_good | 155 | 3.1 | 0.02 |
| comp_input | 5 | 2.7 | 0.6 at slow_cold |
| flow | 1 | 1.3 | 1.3 |
| screen | 5 | 1.0 | 0.2 |
| delay, noise, top_parasitic, logic and the other two faults | 27 | 1.0 | 0.1 |

The longest bench is convert, and its slow_cold run the longest run. The spec group ended 1.3 minutes after the steps run, which started 8.1 minutes into it and took 11.5; the faults' 5.8 minutes were those of the boot_cap_small fault, whose five model runs went two at a time.

Against the CI run of bebc871 the figures that the changed benches print moved as follows: dac_settle from 0.0111 to 0.0943 LSB to 0.0105 to 0.0933 LSB; the offset sigma from 2.03 to 2.026 mV; SNDR from 59.2 to 59.4 dB to 59.2 to 59.3 dB (59.3265 dB at tt), with the sampler's HD3 at tt from -69.7 to -69.2 dBc; screen_frame stayed at 0 wrong reads. The SNDR and HD3 moved the way of a less linear sampler, so the capped sampler does not flatter the model.

## The CI run of d82e915 (first frame after reset)

The clean-clone CI run of commit d82e915 on 2026-12-26 took 34 minutes 24 seconds on 8 cores and 215.9 minutes of user time, over the 30-minute aim and under the 240 core-minute cap. Every simulated bench took longer than in the CI run of 8dd0949: convert 93.9 minutes for its five runs (19.9 at slow_cold, against 15.7), logic_delay 28.2, settle 17.2, steps 14.7, power 13.2, screen_frame's three cases 12.6, model 10.6 and model under the boot_cap_small fault 10.7, cosim_delay 6.4 (minutes of each run's wall time from its log files, one core each). To tell the change from the machine, the convert bench at slow_cold was run afterwards side by side for the commit before the change (7e4566b, first input at -899 mV) and for d82e915: 19.4 and 19.1 minutes. A hand-run of the first 110 ns of the convert deck at tt with the first input at the centre of code 1021 and at -899 mV took 209.7 and 212.5 seconds. The change costs no run time; on this day the machine ran the same deck about a quarter slower than on 2026-12-25. Nothing was changed for the CI time in this issue, and the CI time is on the pending list.
