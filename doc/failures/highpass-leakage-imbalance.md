# highpass: junction leakage into the summing node

Seen: with equal drawn n+ and p+ diffusions on every transmission gate touching x, the DC operating point
in `benches/dev/highpass.sp` gave -22 fA of net current into x at 70 C, which the 1/(f Cr) bleed turns into
22 mV at the high-pass output, 73 nA of iout, or 29 fF.

Cause: the kit's n+ junctions leak about 8 % more than p+ ones of the same drawn size, mostly at the
isolated sidewall, and four junctions of each type sit on x while Cr is connected.

Fix: the p+ diffusions on x and cr_a carry about 8 % more sidewall and area. The net is now -0.07 fA at
70 C and -0.45 fA at 37 C (tt, schematic).
