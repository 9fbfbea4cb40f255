# OTA folding sources at a third of their current

The first OTA took its folding-source current as a width ratio: a 0.5 um PMOS diode against 2 um sources at the same length. At tt the sources gave 118 nA where 400 nA was meant, the fold nodes fell to ground and the output sat at 0.52 V (bench ota_ac, schematic).

Cause: the PMOS threshold is about 110 mV lower at W = 0.5 um than at W = 2 um (narrow-width effect), so the two devices were not a mirror.

Fix: every ratioed mirror in the OTA and the bias is now built from equal unit fingers, and ratios are finger counts (nf).
