# Model: step 2 % above the transistors at every corner

Seen in the step bench since the held readings of 1a7a370: model_agreement was 2.19 % at tt, 1.91 % at
ss_cold and 2.5 % at ff_hot, always with the model high. At tt the model read 2.446 nA/fF against 2.394.

We ran a copy of benches/step.sp that also saves the held output of every stage, with the -200 fF step and
without it, and compared each stage's increment 100 cycles after the step with the model's. Each transistor
value is the mean over the last 20 us of the phase in which it is held (s1, and l1 for lp_out).

| stage | transistors | model before | model after |
|---|---|---|---|
| ca_out | 47.848 mV | 47.846 mV | 47.846 mV |
| gs_out | 187.42 mV | 188.92 mV (+0.80 %) | 187.38 mV |
| lp_out | 187.35 mV | 188.88 mV | 187.34 mV |
| hp_out | -143.13 mV | -145.11 mV (+0.57 %) | -143.14 mV |
| n | -141.95 mV | -144.21 mV (+0.20 %) | -141.99 mV |
| iout | -478.78 nA | -489.25 nA (+0.59 %) | -479.08 nA |

The percentages are each stage's own share. Three causes account for the 2.2 %.

- The switches on the damping plate of the gain stage (damp) and of the hold (cd_a) add junction and overlap
  capacitance that follows the output exactly as Cd does. The model read Cd from the netlist, with the 3 fF
  wire load but without these, so it had the gain stage at 3.949 where a block simulation gives 3.916 (Cd
  2.1 fF larger), and the hold at 0.9937 against 0.9920 (0.9 fF).
- clock_gen makes hc and hd break-before-make from one gated phase, so hc is high except in the s2 of a
  tick and Cr sits across Ci between ticks. The high-pass gain is C1/(Ci + Cr), and the model took C1/Ci.
- The output stage's block bench averaged n, the resistor's current and iout over whole cycles. Early in
  s1 the hold's Cd takes its charge from n through the pass device, and the mirror copies that charge into
  iout while the resistor does not see it. The mirror's ratio then read 4.024 where the end of s1 gives
  4.001, because f Cd R is 0.6 %.

Fix:

- highpass_model keeps Cr across Ci and takes it off only from the bleed's rising s2 to the end of that s2.
- meas/model_params.py reads the output stage's levels over the last 20 us of s1, as the step is read.
- A block simulation of the gain stage alone (benches/model/gain_stage.sp) gives its settled gain, and the
  damping capacitors of the gain stage and the hold are taken from their settled gains.

The step bench at tt then gives error_pct 0.063 % (model 2.395 nA/fF against 2.394), and each stage agrees
to 0.03 %. At ss_cold and ff_hot the model reads 1.992 and 2.958 nA/fF against 1.992 and 2.954 for the
transistor steps in `step-reading-ringing.md`, so about 0.0 % and 0.1 %. At ss_cold the mirror's ratio at the
end of s1 is 4.044, which belongs to the mirror itself and is not an averaging error.
