# Output stage: hold-loop gain lost to a power-down switch at ff_hot

Seen in the model bench's block simulations (benches/model/dc.sp, signoff run of caf3979): the hold loop's DC
gain os_a0 was 20135 at tt and 5379 at ff_hot, while the other OTAs gained a little at ff_hot.

Cause: xq1, the power-down pull-up on the OTA's output node p, was a minimum-length pfet (0.42/0.15). Off at
Vgs = 0 with 0.93 V across it, it leaked 680 pA at ff_hot (6 pA at tt), with an output conductance of 752 pS
against the OTA's own 250 to 300 pS at p. The OTA's gain from x to p fell from 5493 without xq1 to 1346 with
it, a factor of 4.08, which is the whole drop. The OTA sank the leakage, so the loop's offset moved from
+99 uV to -406 uV, and that leakage grows exponentially with temperature. Junction leakage played no part.
The effect on the output current was small: the hold's gain error, (Cf + Cs + Cv + Cd + Cx) / (A0 Cf), is 6.0/A0,
so 0.11 % at ff_hot against 0.03 % at tt.

Fix: xq1 is 0.42/1. In reruns of the same DC deck os_a0 became 21887 at ff_hot, 20613 at tt and 17390 at
ss_cold (17388 before), and the offset at ff_hot +99 uV. xq2, on the diode-biased node vbc, leaks as much and
was left short, because no gain depends on that node.
