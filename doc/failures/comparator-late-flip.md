# SAR kept a bit that the comparator had rejected

In the first calibration runs at tt, half of the ten mismatch samples ended with a residual of 50 to 110 fF, worse than before trim. In sample 7 the gain stage sat 103 mV below vcm at a trial, the comparator decided 0 at the strobe, and the logic still kept the bit at its next edge.

Cause: the strobe was clk_s itself, so the StrongARM evaluated for the whole of s1. About 50 us into the evaluation, just before the strobe fell, its latch flipped (da and db swapped within 7 ns) while its sampled inputs had drifted, and the SR latch took the new state. The SR latch also followed da and db while they recovered during the reset.

Fix: clock_gen now makes the strobe a pulse of about 2 us that starts about 1 us after clk_s rises, and gates it with cal so that the comparator is idle outside the search. The comparator's SR latch takes da and db through NOR gates enabled by the strobe, so it changes only while the strobe is high.
