# stability: feedback returning to a port

Seen: charge_amp's integrator feedback returns to com, which is a port of the block. The bench probed the
returned signal as v(xca.com), and a known-answer test with its feedback on a port net failed with an
ngspice error, because that vector does not exist.

Cause: when ngspice flattens a subcircuit, a port net takes the name of the net it is connected to
outside, so only internal nets have names of the form v(instance.net).

Fix: the bench reads the ports of the broken .subckt, and probes a port net by the outer net on the
block's instance line. The same applies to the OTA's other input (vcm in every block). The test with the
feedback on a port is kept.
