# stability: output returned to vcm

Seen: the first run of the stability bench at tt printed margins of 434 to 493 degrees for gain_stage in s1
and s2, highpass in hc and hd, and output_stage in s1 at 2 uA. In those cases the loop-gain phase rose from
near 0 to +180 degrees between 100 Hz and 10 kHz while its magnitude fell, which no stable single loop
does.

Cause: the loop gain was taken as -v(return)/v(inject), which treats the OTA's other input as an AC ground.
That input is vcm, and vcm is only the bias ladder (2.25 MOhm with 5 pF). Capacitors in the stage and in
its load carry the output onto it: the low-pass input capacitor in l1, the gain stage's Cs in s2 and the
hold's Cx. With the loop broken at one input, this path closes a positive loop inside what the
measurement takes as the amplifier. Its gain is above 1 at a few kHz, so the broken circuit is itself
unstable and the phase it returns means nothing.

Fix: the bench now takes the return ratio of the OTA's differential input,
T = -(v(return) - v(other)) / (v(inject) - v(other)), which counts the path through vcm with its sign.
Where vcm does not move this is the old formula. A known-answer test feeds half the output back to the
non-inverting input and expects the margin of half the loop gain. A break at the wrong input still fails,
because the return at the named input must exceed the one at the other input at the lowest frequency.

Near the crossover vcm follows the hold's summing node by about 15 % through Cx. For output_stage in s1
at 0.1 uA (tt, schematic) the differential margin is 70.0 degrees, where the single-ended formula gave
62.1. Because the macro's vcm carries the switched capacitors of every stage, each case adds 1.4 pF on
vcm for the stages outside it, so that vcm is no lighter in the bench than in the macro.
