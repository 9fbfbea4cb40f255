# No operating point at ss_cold with power-down asserted

The startup bench failed at ss_cold before its first time point, with singular-matrix warnings on the internal nodes of the OTA's cascode-bias diode, an nfet_01v8 of W = 0.42 um and L = 20 um. Run directly, the same bin reported a negative saturation velocity at 0 C.

Cause: that width and length lie in a model bin that ngspice cannot evaluate at the ss corner and 0 C.

Fix: the diode is two stacked W = 1 um, L = 20 um devices, which also restores the diode's gate voltage and the wide-swing mirror's 120 mV of headroom (bench ota_ac: 71 dB at every corner, schematic).
