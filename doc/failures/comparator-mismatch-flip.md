# Open: decisions inverted at the end of the strobe under mismatch

With the strobe shortened and the SR latch gated, the calibration bench at tt still ends most of its ten mismatch samples on a wrong code (residual up to 188 fF, against 1.2 fF for the nominal circuit).

What was seen in sample 1 (schematic, tt): the comparator decides correctly when the strobe rises. About 0.7 us later, with the strobe still high and neither input nor clock moving, da and db swap within one 25 ns time step and the SR latch follows. Every later decision of that run is inverted in the same way. The swap also happened with gear integration.

The regenerated StrongARM holds its state with both drains of the input pair at ground, so only the cross-coupled pair keeps it. Whether a real weakness or the simulator's step across a bistable node causes the swap is not settled yet. The row stays on the pending list with its figure. Candidates for the next attempt: a pulse of tens of ns so that the SR latch captures the decision before the tail has held the latch for long, a tail that turns off once the latch has resolved, or a bench with a smaller maximum step to separate the two causes.
