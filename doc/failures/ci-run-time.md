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

Cause: the amount of simulation, not its order. A whole-macro run of 14.22 ms took about 64 000 time points
at about 11 ms of CPU each (722 transistors, 3999 equations), so about 12 CPU-minutes, and 21 of them run in
every CI (nine step runs, the model bench's six, and six more in the fault check). From the 9th minute 15 to
19 simulators shared the eight cores and all of them ended within three minutes of each other, so reordering
or lowering the priority of some runs could not shorten the spec check. The fault check reruns the model bench
at three corners, and signoff ran two of them before the third, so it lasted two transistor runs.

Most of the time points of a step run are taken at the clock edges. Because the deck holds XSPICE devices
(the cosimulated logic and its bridges), ngspice lowers trtol from its usual 7 to 1 there. We reran the decks
that `signoff sim signoff/canal.toml step --corner tt` wrote for caf3979, with the -200 fF step and with no
step, at other solver settings:

| setting | time points | run time | -200 fF gain, one instant | -200 fF gain, mean over 20 us |
|---|---|---|---|---|
| as in CI (trtol 1, 1 us maximum step) | 64 295 | 12.8 min, five runs on the machine | 2.409 nA/fF | 2.393 nA/fF |
| `.option xtrtol=7` | 26 961 | 4.9 min | 2.163 nA/fF | 2.393 nA/fF |
| `.option xtrtol=3` | 36 394 | 7.6 min | 2.365 nA/fF | 2.392 nA/fF |
| maximum step 5 us | 54 171 | | 2.390 nA/fF | 2.394 nA/fF |

Read at one instant, the gain seemed to move by up to 10 %, and we first rejected all three settings. The
movement was the reading's, not the circuit's: the held iout rings from one solver step to the next
(`doc/failures/step-reading-ringing.md`). Read as the mean over the end of s1, every setting gives the same
gain to 0.1 %, and +400 fF gives 2.395 nA/fF both at trtol 1 and 7. At ss_cold (decks of the CI run of
0467a2b) the -200 fF gain is 1.992 nA/fF at trtol 1 and 1.994 at 7, in 6.2 minutes in place of about 12.

Then we set xtrtol to 7 in the step deck, which both the step bench and the model bench run. In the CI run of
dad42fb 14 of those 15 runs printed "time reversal ... in Icarus Shim VPI" errors from the cosimulated logic
(none in the runs of 0467a2b at trtol 1, none in the eight runs above), so both benches failed. The shim reports
that ngspice went back behind a time that the logic had already reached, as after a rejected time point. We took the
option out again in 2c7e22f. The chain and calibration decks had kept trtol 1 throughout.

Loosening trtol needs the cosimulation to stay ahead of the solver's rejected steps first, which we have
not looked into.

Fix: model_agreement is read from the step bench (`step.error_pct`). The step bench already holds the -200 fF
transistor step and its no-step run; it now also simulates the model's parameters at its own corner and runs
the model's step beside them (`meas/step_bench.py`). The model bench keeps the response at real clocks and
runs no whole-macro transistor step, so the spec check loses the model bench's six runs (about 72 CPU-minutes)
and the low-pass fault's rerun of the model bench loses its six (about 62). `signoff sim signoff/canal.toml
step --corner tt` then took 12.4 minutes on an idle machine and gave gain_untrimmed 2.394 nA/fF and error_pct
2.19 %; the model bench at tt took 43 s (1.8 CPU-minutes for its block simulations and model runs together).
Each of the two benches simulates the model's parameters itself. The CI run of fe7e80c on a clean clone then
took 28.6 minutes on 8 cores: 27.1 for the spec check and 1.3 for the four faults, with SIGNOFF PASS and the
step figures that the re-reading of the 0467a2b runs had given (gain_untrimmed 1.987 to 2.962 nA/fF,
model_agreement 1.91 to 2.5 %).

## Again after the output stage was drawn

Seen in the CI run of 1d0a571: 104 minutes (6235 s), of which the spec check took 6031 s. Between fe7e80c
and it, the output stage's mirror gate was held (f198d2b) and the output stage is simulated extracted in
every whole-macro bench (f198d2b, re-routed in 085edd2).

We cut the deck of the step bench's no-step run at tt to its first 1.5 ms (wake-up, calibration and the first
cycles after it) and ran it alone on an idle machine, one ngspice thread each, with `rusage all`:

| netlist | equations | time points (rejected) | Newton iterations | analysis time |
|---|---|---|---|---|
| 959df84, output stage before its gate was held, schematic | 3999 | 8546 (1909) | 41 265 | 136 s |
| 085edd2's design (unchanged since), output stage from its schematic | 4128 | 9316 (2206) | 48 415 | 153 s |
| 085edd2's design, output stage extracted (as in CI) | 4358 | 11 913 (2924) | 92 370 | 286 s |
| extracted, without any of its 637 parasitic capacitors | | 7399 accepted | 49 266 | 168 s |
| extracted, with its capacitors to vdd and vss only | | 7718 accepted | 51 242 | 203 s |
| extracted, with its coupling capacitors only | | 7900 accepted | 53 841 | 211 s |
| extracted, without its capacitors under 0.3 fF | | 9040 accepted | 95 076 | 315 s |
| extracted, `method=gear` | | 12 721 accepted | 108 234 | 468 s |

The last four rows ran while other runs shared the machine, so their times are high; the iteration counts
are not affected by that. The time per Newton iteration is the same in every row (about 2.5 ms); the extracted
stage costs its run about twice as many iterations, and that needs its capacitors to ground and its
couplings together. Which nodes make the difference was not found: counting sign changes of each node's
successive steps over 0.45 to 0.75 ms did not single out a node of the output stage.

Not fixed: the CI run time stays above the 40 minutes, and the output stage's layout is the place to look.
The gear rule was no help.

The CI run of 1e3bb2b, with the shields, took 110.2 minutes on this machine (the spec check 106.6), with a
`make typical` run beside it for its first 74 minutes. This machine runs the old deck about 1.75 times slower
than the one of fe7e80c (136 s for the first 1.5 ms of 959df84's deck, against about 78 s implied by the 12.4
minutes there), and the 33 calibration runs, which hold no output stage, took the first 30 minutes. The run
time is still open.

## The logic as XSPICE gates, and trtol 7 where no comparator decides

On this machine the first 1.5 ms of the step deck at tt (design of 28be9ae, logic in d_cosim) took 10 431 time
points, 53 786 Newton iterations and 102 s at ngspice's trtol of 1 for XSPICE decks, 5218, 28 145 and 56 s with
`.option xtrtol=3`, and 3493, 18 221 and 32 s with `xtrtol=7`, in single runs. Whole runs at `xtrtol=7` printed
time reversals from the Icarus shim in every deck: 3 in the -200 fF step, 2 in the no-step run, 5 in the chain
and 6 in calibration sample 1 at tt, each within 15 ns after a clk_s edge where the logic's outputs change
(the SAR's trials, the high-pass ticks). In that calibration run the SAR ended 101.3 fF off, against a residual of
1.708 fF at trtol 1, so the reversals corrupt the logic and are not a harmless message. A d_cosim output delay of
20 ns did not remove them (2 each in the step and chain runs).

Cause: d_cosim advances the Icarus simulation when ngspice hands it a time point, and cannot go back when that
point is then given up; its source says so. ngspice's own XSPICE digital models keep their state per accepted
point and can.

Fix: `make rtl` synthesises `rtl/control.sv` with Yosys into generic gates and flip-flops, and `rtl/xspice.py`
writes them as an XSPICE subcircuit (`build/rtl/control_gates.spice`) that `cells/control.spice` instances
between the same bridges. At trtol 1 it gives what d_cosim gave. Calibration sample 1 at tt: residual 1.704 fF,
wake-up 1.779 ms, untrimmed 21.74 fF (d_cosim 1.708, 1.779 and 21.7). The chain at tt: gain 2.332 nA/fF, rest
1.147 uA, supply 9.189 uA, ready at 1.85 ms, iout at ready 1.144 uA and wake_glitch 0.356 nA (1e3bb2b's CI
run: 2.331, 1.147, 9.192, 1.85, 1.143 and 0.518). None of these runs printed a reversal or a warning.

The looser trtol is not safe everywhere, though. With the gates, calibration sample 1 gave a residual of 0.70 fF
and a wake-up of 1.479 ms at `xtrtol=7`, and at `xtrtol=3` the SAR ended 93.9 fF off: the comparator's
regeneration decides within a few solver steps, and a coarse step there can flip a trial. At reltol 1e-4 it gave
1.734 fF and 1.779 ms at trtol 1 and 1.728 fF and 1.779 ms at `xtrtol=7`, so trtol 1 at reltol 1e-3 is the
accurate one. The calibration and chain decks, where the comparator decides, therefore keep trtol 1.

The step runs have no calibration, so no comparator decides in them, and their figures are held readings.
`benches/step.sp` sets `xtrtol=7`, and its no-step run (`fine=1`) sets it back to 1, because the ripple of iout
needs every edge resolved: over the 1.5 ms cut the no-step run read 65.0 nA of ripple at trtol 1, 63.4 nA with
the gear rule and 63.1 nA at a 20 ns maximum step, but 14.5 nA at `xtrtol=7`, which stepped over a 4 ns dip
(`doc/failures/iout-edge-kick.md`). `signoff sim signoff/canal.toml step --corner tt` with the gates then gave
gain_untrimmed 2.326 and 2.327 nA/fF (2.329 and 2.33 in 1e3bb2b's CI run), error_pct 0.184 % and iout_ripple
62.79 nA (62.89), before the output filter of `doc/failures/iout-edge-kick.md`. The step runs at `xtrtol=7` took
4.4 to 5.5 minutes each with other runs on the machine, and the no-step run about 14.

The CI run of f946179 on a clean clone then took 35.6 minutes on 8 cores (spec check 33.7 minutes) and ended
SIGNOFF PASS for all three configurations. A second one, of 8619694, took 50.1 minutes with the same spec table,
while the machine ran the 1.5 ms cut in 143 s instead of 86 s with the same Newton iterations. The chain run,
at trtol 1, is now the longest single run (24 minutes in the first of those CI runs).
