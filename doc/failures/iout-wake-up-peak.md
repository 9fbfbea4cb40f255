# iout above its rest during wake-up

Seen in the whole waveform of iout in the step bench of the CI run of d39b6f8 (extracted core and output stage,
run without a step, trtol 1). After the first refresh of the output mirror, iout does not sit at its rest:

| corner | peak | above 2 uA, after pd falls | at its rest (within 20 nA) from |
|---|---|---|---|
| tt | 1.83 uA, rest 1.178 uA | never | 0.29 ms |
| ss_cold | 2.50 uA, rest 1.054 uA | about 0.1 ms | 0.29 ms |
| ff_hot | 4.61 uA, rest 1.35 uA | 16 to 85 us | 0.19 ms |

A rerun of the first 0.4 ms at ff_hot with a 20 ns maximum step gives the same 4.61 uA over the same span, so
the peak is the circuit's. The step runs, at trtol 7, read 4.79 uA with a plateau 0.2 uA lower, so the iout
range in the pin tables comes from the run at trtol 1.

Cause: not traced here. The design review of the plan (row 33) reads the same shape at tt as the hold
following the high-pass stage's output while that stage's own OTA is still settling.

Fix: none yet. The datasheet gives the peaks and says that the stimulator should take its reference once
ready is high. The plan's fix is to enable the mirror's refresh only from the fourth cycle, with the search,
so that iout stays off until the stages ahead of it have settled.
