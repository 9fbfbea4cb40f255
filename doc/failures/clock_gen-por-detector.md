# clock_gen: power-on reset detector released too early, then never

## Seen

The power-on reset is a supply detector (node x, lifted by an NMOS diode from vdd against a pull-down driven by the detector's own output pora) followed by a slow RC release stage. On the 1 ms supply ramp at tt the first version never asserted pora at all. x followed vdd at about two thirds of it from the start, and the release came only from the delay stage, at about 1.15 V.

A second version with a strong pora pull-up and an L = 1 um pull-down went the other way. It never released. x stopped at 0.82 V at vdd = 1.8 V and the detector drew 50 uA.

## Cause

In the first version the pull-down was two L = 20 um devices against a 2/0.5 um diode. Below about 1 V everything is in weak inversion, where the wide diode beats a pull-down whose gate is still below threshold, so the latch settled in its released state. In the second version the pull-down was so strong in strong inversion that the diode could not lift x past the inverter threshold, which the strong pull-up had also raised.

## Fix

The diode (2/0.5 um) is now about 30 times the pull-down (0.42/3 um), and the inverter that makes pora has a strong NMOS, so its threshold is near 0.5 V. In weak inversion the pull-down wins on its larger gate drive (pora is near vdd while x is low), and in strong inversion the diode wins on its size. At tt the detector trips near 1.2 V and ctl_rst releases near 1.3 V on the 1 ms ramp. Once it has released, pora is low and no path conducts.
