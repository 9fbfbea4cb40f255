# Trim bench stalled under KLU

In the first CI run each trim run had used more than 20 minutes of CPU without finishing, against about 2 minutes in its own development runs. A 1 ms cut of the deck took 6 s with the Sparse solver and did not finish in 5 minutes with KLU, which the configuration had switched on for the whole-macro benches (where it was 25 % faster).

Cause: not found. It is the solver, not the reference decoupling (the stall stayed with 2 kOhm and 20 pF at vref).

Fix: the trim deck sets `.option sparse`, which overrides the configuration's KLU for that deck alone.
