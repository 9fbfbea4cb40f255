# Decisions inverted by the solver

With the strobe shortened and the SR latch gated, the calibration bench at tt still ended most of its ten
mismatch samples on a wrong code (residual up to 188 fF), and later the nominal circuit too.

What was seen:

- In sample 1 (schematic, tt) the StrongARM decided correctly when the 1.17 us strobe rose. About 1.1 us
  later, with every input and clock static, da and db swapped within one accepted 6.4 ns step, followed by
  alternating ringing of a few mV. Gear integration and a lower chgtol did the same. A 10 ns maximum step
  removed it.
- With a 50 ns strobe, a comparator bench under mismatch still disagreed with a 1 ns maximum-step run on
  one to five of ten decisions, for inputs up to 8 mV. The solver took steps of about 2 ns before the latch
  clock ckd rose, then discharged and regenerated the latch within a single step, which converged to
  either state. With a 10 ns maximum step the same happened.

Cause: an implicit integrator given a step longer than the regeneration's time constant inverts the
growing mode or jumps to either equilibrium. The sharp ckd edge gave the step control nothing to see
until the latch had already resolved.

Fix:

- The strobe lasts about 50 ns, the SR latch holds the decision and the logic takes it at the strobe's
  falling edge. No regenerated StrongARM is left holding a state.
- The tail's gate follows ckd through an RC of about 5 ns, so the solver follows the discharge in small
  steps and regeneration starts from the difference built up by the input pair.
- The comparator bench runs every sample twice, with the default step and with a 1 ns maximum step, and
  holds the decisions against each other and against the input's sign at 4 and 8 mV.

At the crossings the bench still found one or two wrong decisions at +4 mV (ss at 1.98 V and 0 C, ff at
1.98 V and 70 C with the passives high): the solver kept steps of 1.7 to 2.2 ns through the evaluation, and
the faster latch at 1.98 V resolved within one of them. A 20 fF capacitor on each latch node (da, db) slows
the regeneration to a few ns, and both crossings then agreed with the reference.
