# iout kicked at the sensor edges

Seen in the CI runs of 085edd2 and 1e3bb2b: iout_ripple at 62.9 nA (tt), 40.6 nA (ss_cold) and 83.6 nA (ff_hot)
against 20 nA, with the extracted output stage. The worst point of every cycle was a dip just after s1 rose, and
the few other points beyond 20 nA lay at the s2 edge. The shields of 1e3bb2b between the hold's plates and the
pass path did not move it.

We cut the no-step deck of the step bench at tt to its first 1.5 ms and read the ripple over its last five
cycles. The dip is about 4 ns wide, 142 ns after clk_s rises, on s1's rising edge, and reaches -62 nA. It is
the circuit's and not the solver's: 65.0 nA at trtol 1, 63.4 nA with the gear rule and 63.1 nA at a 20 ns maximum
step. At that edge p falls by 0.35 V and n by 0.38 V, vbm dips by 5 mV and the iout node by 2.5 mV, while g holds.

We then took couplings out of a copy of the extracted netlist, one group at a time:

| couplings taken out | ripple over five cycles (nA) |
|---|---|
| none | 65.1 |
| iout to the hold's plates (in, cs_b, y, cv_a, cv_b, cd_a, cd_b), 0.04 fF each | 44.0 |
| iout to vbm, 4.9 fF | 56.1 |
| vbm to p, n, pc, vbc, x, the clocks and the OTA's cascode bias | 55.9 |
| iout to every net but vdd and vss | 35.0 |
| iout and vbm to every net but vdd and vss | 11.3 |
| iout to mc alone, or to p, n, pc and x alone | 64.4, 64.8 |

Cause: iout's spine line ran down to the pins' edge below the channel. Every bus of the hold array lands on the
spine in met2 across the lines left of its own, so each plate net crossed iout there, and the long run beside
vbm's line made most of their 4.9 fF. The rest comes through vbm, a diode node of the mirror's cascode with
tenths of a fF to the pass path.

Fix, in two parts:

- iout's line stops at its lowest track, where its pin now is (`RAISED` in `layout/output_stage.py`). iout to
  vbm fell to 0.36 fF and the plates no longer reach iout. The cut then read 50.8 nA, now mostly at the s2
  edge through vbm.
- A 0.5 pF MIM from iout to vss (xcio, 15.8 um square), in the empty corner above the hold array. The kicks are
  charge of a fraction of a fC, which the capacitor holds to well under a millivolt. Trials on the netlist:
  0.5 pF on vbm to vdd gave 23.1 nA, 0.5 pF on iout 6.8 nA and 1 pF 6.1 nA. The drawn stage gave 6.6 nA over the
  cut, and the bounding box stayed at 17738 um².
