# Charge amplifier layout: bit lines coupled to com over the units

The first drawn array joined the units' top plates with a met4 strip over each row, and CFB and the hold
capacitor had met4 covers on a grid of via3. The extraction gave 0.35 fF from each bit line to com per unit and
112 fF from com to out, which would have raised the trim LSB by 5 % and CFB by 4.5 %.

Cause: Magic keeps capm in a plane of its own, so it counts met4 over a capm as coupling to the met3 bottom
plate below, and it counts the fringe from a met4 strip 0.45 um beside a plate. Met4 strips in the gaps on both
sides of every unit still gave 0.34 fF per unit, and the bit tracks next to a strip took more than the others.

Fix: each unit reaches com through one via3 at its side and a short stub, two columns share one strip in the gap
between them, and each column's vss track runs between the strip and its bit tracks. CFB and the hold
capacitor are reached through a row of via3 along one edge. The coupling is now about 0.21 fF per unit for every
bit, and com to out is 9.5 fF.
