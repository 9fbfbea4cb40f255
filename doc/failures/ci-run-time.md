# CI: run time above 40 minutes

Seen in the CI runs of 2637600 (59.0 minutes) and 782d334 (65.8 minutes), both green. We profiled one more
`signoff run signoff/canal.toml` on a clean clone of caf3979 (the design of 782d334), sampling the running
simulators every 20 s. It took 65.7 minutes and 397 CPU-minutes (user time), of which the spec check took
2625 s and the fault check 1315 s. Two of our own step runs (about 20 CPU-minutes) shared the machine from the
29th to the 47th minute.

| part | runs | CPU-minutes | when (minutes into the run) |
|---|---|---|---|
| calibration, 30 mismatch samples and 3 corners | 33 of 2.5 ms | about 64 | 0 to 8.8, all eight cores |
| step, 3 corners | 9 of 14.22 ms | about 108 | 9.9 to 41.7 |
| model, its own transistor runs at 3 corners | 6 of 14.22 ms | about 72 | 10.2 to 42.0 |
| chain, tt | 1 of 16.72 ms | about 17 | 9.2 to 43.7 |
| comparator, corners and samples | | about 19 | 15.0 to 43.0 |
| everything else in the spec check | | about 20 | |
| fault check: the low-pass fault's model bench | 6 of 14.22 ms | about 62 | 44.0 to 54.4, then 53.7 to 64.8 |

Cause: the work, not its order. A whole-macro run of 14.22 ms takes about 64 000 time points at about 11 ms
of CPU each (722 transistors, 3999 equations), so about 12 CPU-minutes, and 21 of them run in every CI (nine
step runs, the model bench's six, and six more in the fault check). The spec check alone needs about 330
CPU-minutes, which is 41 minutes on 8 cores when packed perfectly. It was packed almost perfectly: from the
9th minute 15 to 19 simulators shared the eight cores and all of them ended within three minutes of each other,
so reordering or lowering the priority of some runs cannot shorten it. The fault check then reruns the model
bench at three corners, and signoff ran two of them before the third, so it lasts two transistor runs (21
minutes).

Attempts, each on the -200 fF step run and its no-step run at tt (step.sp as the step bench writes it):

| attempt | time points | run time | -200 fF gain | verdict |
|---|---|---|---|---|
| as in CI (trtol 1, which ngspice sets for XSPICE decks; 1 us maximum step) | 64 295 | 12.8 min with five runs on the machine | 2.409 nA/fF | reference |
| `.option xtrtol=7` | 26 961 | 4.9 min | 2.163 nA/fF (+400 fF: 2.557 against 2.398) | rejected, the gain moves by 10 % |
| `.option xtrtol=3` | 36 394 | 7.6 min | 2.365 nA/fF | rejected, the gain moves by 1.8 % |
| maximum step 5 us | 54 171 | 16 % fewer points | 2.390 nA/fF | rejected, the gain moves by 0.8 % |

Fix: none that keeps every figure. The remaining CPU is set by what is run: the three steps of the step bench
and the model bench's own transistor step at every corner, ten mismatch samples of calibration at each of
three corners, and a circuit fault that must move a figure of the model. CI stays at about an hour, and the
README gives the time of each landing's run.
