# Power-down current at ff_hot

The first power-down run at ff_hot gave 464 nA against the 200 nA limit. A copy of the deck with a supply source per block showed about 210 nA in charge_amp, 200 nA in the comparator and 77 nA in bias. Everything else stayed under 3 nA.

Cause: subthreshold leakage of minimum-length (0.15 um) devices with the full supply across them. These were the charge amplifier's driver gates, the comparator's clock and latch logic, and the vcm ladder's gating switches.

Fix: the driver and comparator logic gates and the ladder switches are longer (0.5 um and 1 um). The switches that pass signals keep 0.15 um. The rerun at ff_hot gave 5.2 nA (powerdown bench, schematic).
