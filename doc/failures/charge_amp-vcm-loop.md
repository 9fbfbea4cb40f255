# charge_amp: settling held up by the vcm ladder

## What was seen

In the trim testbench (tt, 1.8 V, schematic) the charge amplifier output had not settled at the end of
s1 after any large transfer. After a full-scale input it rang between 0.79 V and 1.42 V and was still
moving 50 us later, and the sensitivity read from a 100 fF step was 0.65 mV/fF against 0.24 mV/fF.

## Cause

The OTA's non-inverting input was tied straight to vcm. In s1 the gain stage charges its sampling
capacitor (1 pF) from ca_out against vcm, so every change of ca_out moves vcm by about Cs/(Cs + 5 pF),
or 0.17 of it. The integrator passes a change of its reference to its output with the noise gain
1 + 13 pF/2.5 pF, about 5.3. The loop through vcm therefore had a positive gain near 0.9, and the
ladder's 11 us time constant stretched to roughly 90 us.

## Fix

vcm is sampled onto a 1 pF hold capacitor by a transmission gate that conducts in s2, together with
the reset switch, and the OTA takes its reference from that node. In s1 the reference is frozen, so
kicks on vcm no longer reach ca_out. The output now settles within a few microseconds of the start of
s1 and the trim testbench reads 0.238 mV/fF at tt.
