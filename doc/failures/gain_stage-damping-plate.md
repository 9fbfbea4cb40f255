# gain_stage: damping capacitor kicked vcm

## What was seen

In the trim testbench the first code after a discarded cycle read 95 fF away from the line through its
neighbours, and vcm dipped by 36 mV at the start of s1 while the gain stage output sat far from vcm.

## Cause

The fixed plate of the damping capacitor Cd was on vcm. Its other plate moves from the summing node
to the old output at the start of s1, so vcm took a step of Cd/5 pF, or 5 %, of the output swing.

## Fix

The fixed plate is on vss. The charge that Cd returns to the summing node depends only on the change
of its switched plate, so the damping is unchanged.
