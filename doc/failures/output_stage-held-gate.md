# output_stage: the held mirror gate's first cut

The output mirror's gate g was taken off the pass gate p and held on its own capacitor, refreshed through a
transmission gate while rf is high (late in s1). The first cut was checked with the stage alone behind
clock_gen and the bias, the input at vcm (a development deck, 1.2 ms, 0.1 us maximum step), at tt, ss_cold
and ff_hot. Three things showed on iout that the held gate should have removed.

- **Trapezoidal ringing in s1.** iout alternated by about 5 nA from one solver step to the next through s1,
  and not in s2. The same deck with `method=gear` had none, so the alternation came from the solver on the
  hold loop and reached iout by a real path, the next item.
- **A shared cascode gate.** At each s1 edge the damping capacitor pulls p down by 370 mV, the pass current
  jumps and pc rises. pc reached the cascode gate line vbc through xmpc's gate capacitance, about 3 fC on a
  line of about 130 fF, and vbc also held the mirror's cascode. iout dipped by 30 nA for about 20 ns (gear,
  tt). The mirror's cascode now has its own gate line vbm from its own diode, and the dip and the s1
  ringing are gone from iout.
- **Overlap charge at the opening.** rf and rfb are one inverter apart, so the overlap charges of the
  switches and their dummies do not cancel within that skew. At ff_hot iout spiked by ±25 nA for well under
  a nanosecond at each opening. The switch now reaches g through 200 kOhm (xrg), which spreads that charge
  over about 0.2 us, and the spike fell below the droop.

What remains is a droop of g through the hold, 0.6 mV at tt and 1 mV at ff_hot over a cycle with cg at
1 pF, which moved iout by about 6 and 11 nA. It is leakage into the held node. At tt most of it is
ngspice's gmin (1e-12 S across every junction): with `gmin=1e-15` g held within 0.01 mV. We kept the
solver's default, as in every other bench, and sized cg against it.

The first extraction of the drawn stage showed two more paths, both in the wiring. iout ran beside cd_b
(5.5 fF), which swings from rail to rail at each edge, and iout fell to -1.2 uA for about 10 ns at every s1
edge in the whole macro (step bench, tt). vbm had 9.7 fF to vbc, which undid the separate gate line. The
routes were moved and shielded with vss tracks until iout, vbm and g had at most 0.25 fF to any switched
net (doc/layout.md, "Coupling to the output"). In the extracted stage g still droops about three times
faster than on the schematic, so cg went from 1 pF to 1.8 pF.
