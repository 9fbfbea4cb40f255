# Trim LSB over its limit on the extracted core

With the drawn core simulated in place of the schematic, the trim bench at tt gave an LSB of 7.54 fF at 1.8 V
and 27 C, and 8.07 fF at 1.62 V and 0 C, over the 8 fF limit. The schematic had given 7.64 fF at its worst point.

Cause: the wiring from each unit's bottom plate to com adds about 0.21 fF to the 7 fF unit, and the largest
step between adjacent codes reads a few percent above the mean step at the low supply.

Fix: every unit went from 1.72 to 1.67 um and the half unit from 1.17 to 1.14 um, in the schematic and the
layout. The extracted LSB is now 7.11 fF at 1.8 V and 27 C and 7.36 fF at its worst point, and the range is
207.1 fF at its worst point.
