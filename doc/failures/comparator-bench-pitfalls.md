# Comparator bench and a preamplifier that was taken out again

Three faults were met while building the comparator bench.

- **Slots shorter than a sensor cycle.** With a strobe every 10 or 20 us, decisions depended on the one
  before. Each strobe draws about 40 fC from vcm through the sampling capacitors, and vcm recovers through
  2.25 MOhm and 5 pF (11 us). Fix: the bench strobes once every 100 us, as the macro does.
- **A pulse source that skipped its last period.** With `tran 1u`, ngspice stepped over the fourth strobe of
  a pulse source, and every sample read a wrong decision there. Fix: the strobes are written out in a PWL
  source.
- **A resistively loaded preamplifier.** A pair with 1 MOhm loads was tried ahead of the latch, so that the
  solver would see the decision as tens of millivolts. Its outputs sat near 1.25 V. At that common mode the
  20 um^2 input devices' gate-drain coupling onto the 0.1 pF sampled gates reversed differences of 30 mV as
  the drains fell, and the reference run itself decided wrongly. The preamplifier was removed. The tail ramp
  and the latch-node capacitors (see the note on inverted decisions) fixed the solver's part instead.
