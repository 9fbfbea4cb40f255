# Charge amplifier layout: the held reference kicked by s2

With the first drawn core the whole chain at tt settled to a rest current of 0.79 uA after ready, against
1.06 uA on the schematic, while the gain and the current when ready rose were unchanged. The core alone, with
the plates running at trim code 32, rested 10.8 mV below vcm, against 0.1 mV on the schematic.

Cause: in the OTA's channel under the switch row, the gate track of the input pair's vhold half ran beside
the s2 track, 1.3 fF in all, with nothing like it to s2b. When the hold opened, vhold stepped down by 2 mV.
com follows vhold, so the 10 pF of sensor drew its charge into CFB, and the output moved about five times the
step. The calibration runs with the plates static and does not remove the offset that appears once they move.

Fix: the layout script puts a vss track between vhold and s2, s2b or vcm, and between com and s2 or s2b,
wherever two such tracks would meet. vhold now has 0.18 fF to s2, 0.09 fF to s2b and 1.2 fF to vcm. The core
rests within 1 mV of the schematic and the chain's rest current is 1.036 uA.
