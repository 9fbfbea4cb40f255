# Step and chain: iout read at one instant of a ringing hold

Seen in the CI run of 0467a2b: model_agreement read 4.16 % at tt against a limit of 3 %. The only change to
the circuit since the run before (1.55 %) was a longer power-down switch in the output stage. The transistor
gain at -200 fF had fallen from 2.409 to 2.349 nA/fF, while the +400 fF step read 2.402, and the no-step run
alone moved by 5.8 nA over the 100-cycle window (0.3 nA before).

Cause: through s1 the held iout alternates about its level from one trapezoidal solver step to the next, by
up to 9 nA at reltol 1e-3, and the size of the alternation changes from cycle to cycle with the step sequence.
meas/chain.py read iout at one instant at the end of s1, so each reading landed anywhere in that
alternation, and the two readings of each run, 100 cycles apart, carried up to about 0.05 nA/fF between them.
Any change that moved the solver's steps moved the figures: a run with reltol 1e-4 had no alternation and
read 2.393 nA/fF at tt. The same error made the faster solver settings look wrong (`doc/failures/ci-run-time.md`).

Fix: meas/chain.py reads iout as its mean over the last 20 us of s1, which spans several solver steps of a
settled, held level (meas.sampling.held). The model writes one point a cycle and has no ringing, so its
output is still read at the instant. On the same runs of 0467a2b the step gains became 2.394 and
2.394 nA/fF at tt, 1.992 and 1.987 at ss_cold and 2.954 and 2.962 at ff_hot, and the reltol 1e-4 runs read
2.394 (tt) and 2.954 (ff_hot). model_agreement became 2.19 %, 1.91 % and 2.5 %. The wake-up glitch is read
the same way.
