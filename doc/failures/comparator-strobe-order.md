# comparator: latch fired before the inputs were sampled

## What was seen

In the comparator development testbench (tt, schematic) every decision was 0 for inputs of +1 mV and
-1 mV. The sampled gates dropped by about 200 mV at the strobe and their difference changed sign.

## Cause

Two faults acted together.

- The sampling switches and the latch tail were driven from the same edge, so the latch fired while
  the switches still conducted. The kickback then flowed into unequal source impedances (about
  0.5 pF on the gain stage output against 5 pF on vcm).
- The NAND SR latch loaded da and db differently depending on the stored state, because the gate of
  each stacked NMOS sees a different source voltage. That acted as an offset towards the old decision.

## Fix

- The latch clock is delayed by a long-channel inverter with a 20 fF capacitor, about 7 ns after the
  sampling switches open. The switches close again only after a second delay, once the latch has
  reset.
- da and db each drive one inverter, and a NOR SR latch follows them, so both latch nodes see the
  same load in either state.

Both inputs now see equal capacitors at the strobe and the decisions at +1 mV and -1 mV are correct.
