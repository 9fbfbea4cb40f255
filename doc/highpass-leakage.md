# High-pass summing-node leakage

The high-pass integrates onto Ci at its summing node x and is bled only by Cr, which is dumped once per
clk_hp period. Any net current I into x is therefore balanced by the bleed only when the output has moved
by

    dV = -I / (Cr f_hp)

With Cr = 25.2 fF and f_hp = 40 Hz, 1 fA gives 1 mV at the high-pass output. The hold passes that to node N
at unity gain, so it becomes 3.33 nA of iout, or 1.33 fF referred to the sensor at 0.75 mV/fF. A 15 ms
transient shows almost none of it, so we estimate it from a DC operating point.

## Balancing the junctions

Four diffusions of each type sit on the x node while Cr is connected: both sides of the hc gate, the cr_a
side of the hd gate and the x side of the reset gate. Every one is a transmission gate, so n+ junctions
leak out of x to vss and p+ junctions leak into x from vdd. With equal drawn n+ and p+ diffusions the kit's
n+ junctions leak more, and the net was -22 fA at 70 C (22 mV of high-pass offset, 73 nA of iout, 29 fF).
The p+ junction current is mostly sidewall, so the p+ diffusions on x and cr_a are drawn with ad/as of
0.1324 um^2 and pd/ps of 1.504 um, against 0.122 um^2 and 1.42 um for the n+ ones.

## Estimate

`benches/dev/highpass.sp` holds a second copy of the stage, static with Cr connected, whose x and out are
held at vcm by sources. The current in the source on x is the net leakage. Figures from the schematic at tt:

| temperature | net current into x | high-pass offset | iout error | referred to sensor |
|---|---|---|---|---|
| 37 C | -0.45 fA | +0.44 mV | +1.5 nA | 0.6 fF |
| 70 C | -0.07 fA | +0.07 mV | +0.2 nA | 0.1 fF |

The model leaks are matched exactly. On silicon, diffusion mismatch and the drawn sidewall will leave a
residue, and each femtoampere of it is worth 1.3 fF at the output. The estimate has no gate leakage, because
the kit's models of these devices have none, and it ignores charge injection by the hc gate, which acts on
the same bleed as a current of q f_hp.
