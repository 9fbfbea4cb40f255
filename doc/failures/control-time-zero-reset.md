# control: no reset when ctl_rst is high at time zero

## Seen

In the first clock_gen testbench at tt, every d_* output of the cosimulated logic stayed at 0 from the start, even during power-down, where trim must read 32 and rst_lp and rst_hp must be high. ready never rose. The same logic driven straight from bench sources reset as expected.

## Cause

The ivlng shim writes the time-zero input values into Icarus before its processes start waiting on their events. A reset that is already high at time zero therefore raises no `posedge rst`, and the registers stay unknown. clock_gen gated ctl_clk with pd, so during power-down no clock edge arrived either, and nothing ever took the reset branch. The unknown outputs then propagated through every later cycle.

## Fix

ctl_clk is now clk_s buffered but not gated. The first clock edge with rst high takes the reset branch of every register, which the RTL has anyway because the reset is checked as a level. In silicon this costs only the logic's clock switching during power-down, a few nA at 10 kHz.

A testbench must therefore either start with pd high over at least one clk_s rising edge, or ramp vdd from 0 so that ctl_rst rises after time zero. A start from a DC supply with pd low leaves the logic unknown, because the operating point already has the power-on reset released.
