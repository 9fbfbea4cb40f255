# Model: damping wire loads left out of the stage gains

Seen in the model bench at tt (`signoff sim signoff/canal.toml model --corner tt`): the model read
2.490 nA/fF 100 cycles after the -200 fF step, against 2.409 nA/fF for its own transistor run, an error
of 3.38 % against the 3 % limit. The block simulation of the output stage gave a hold gain of 0.9939,
where Cs/Cf and the OTA's gain gave 0.9997.

Cause: the gain stage and the hold are fully damped only if Cd equals Cf. Both damping nodes (damp in
gain_stage, cd_a in output_stage) carry a 3 fF wire load that is in parallel with Cd, so each stage keeps
(Cf - Cd)/Cf of its last update and its DC gain is Cs/Cd: 3.953 rather than 4, and 0.994 rather than 1.
The model read only the MIM capacitors from the netlist and took Cs/Cf as the gain.

Fix:

- meas/model_params.py adds the plain capacitors between the same two nets to each capacitor it reads.
- The hold's model keeps the (Cf - Cd)/Cf term, as the gain stage's already did.
- With the corrected capacitors and the same transistor run, the model reads 2.446 nA/fF, 1.55 % from
  the transistors (Icarus rerun of the step at tt).
