# CI: whole-macro runs killed for memory

Seen in the first CI run with the model bench (commit b9425aa): the kernel killed the chain run at tt and one
step run at tt (ngspice exit code -9), so active_current, gain_untrimmed, chain_function and wake_glitch had
no value. Fifteen whole-macro transients were running at once, each holding about 1.75 GB, on a machine of
24 GB with no swap.

Cause: step.sp, chain.sp and powerdown.sp kept every node of the macro at every time point, although each
writes only iout, the supply current and ready. The model bench added six more of these runs (its own step
and no-step run at each corner) beside the nine of the step bench.

Fix: each of the three decks saves only the vectors it writes or measures. The simulation itself is
unchanged.
