# output_stage: phase margin in the sample phase

Seen: with s1 static high, `benches/dev/output_loop.sp` gave 18 degrees of phase margin at iout = 0.1 uA
(tt), against 66 degrees for the same current in s2.

Cause: in s1 only Cf sits on x, so the feedback factor is close to 1, against 0.29 in s2. At 0.1 uA the
pass device's gm is about 0.7 uS, below 1/R, so Miller splitting is weak and the pole at N sits near the
crossover.

Fix: ten 125 fF units from x to vcm. The feedback factor is now 0.29 in s1 and 0.17 in s2, and the worst
margin is 61 degrees (s1 at 0.1 uA, ss_cold).

A first version of the loop bench broke three loops on one bias in a single AC run. The loops coupled
through vcm and showed a phase dip to -180 degrees near 8 kHz. The bench now breaks one loop at a time.
