# clock_gen: negative Pclm in the delay receivers

## Seen

A run of the clock_gen netlist in plain ngspice stopped with "Fatal: Pclm = -0.762239 is not positive" for the PMOS of the delay receivers (w = 1.26, l = 4, nf = 3). The same netlist ran without complaint under signoff.

## Cause

The kit picks the model bin from the total width (1 to 3 um at L = 2 to 4 um), while the per-finger width of 0.42 um lies outside that bin. The bin's width terms then drive Pclm negative. signoff sets `ng_nomodcheck`, which hides the check, so the device would have been simulated with a broken output conductance.

## Fix

The receivers use a single finger of 1.26 um. We now run a new netlist once in plain ngspice without `ng_nomodcheck` to catch such bins.
