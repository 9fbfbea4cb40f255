# Output stage: untrimmed gain below its window at slow, hot and low supply

Seen in the step bench at a crossing that `benches/crossings.toml` did not hold: ss at 70 C and 1.62 V with
resistors and capacitors high (ss_hot_lv) read 1.852 to 1.856 nA/fF against the 1.875 limit of
gain_untrimmed. The opposite crossing, ff at 0 C and 1.98 V with them low (ff_cold_hv), read 2.991 to 3.000
nA/fF. Both come from `signoff sim benches/crossings.toml step` on the circuit of 3f9e0a7 (extracted core and
output stage), and CI's own corners read 1.916 (ss_cold), 2.326 (tt) and 2.893 (ff_hot) in the CI run of
f946179.

Cause: R of the V-to-I (24 segments of 48.7 um, 1.19 MOhm at tt) had been set for equal margins at ss_cold and
ff_hot. The gain falls by 3 to 4 % from 0 to 70 C with R's temperature coefficient, and ss_cold and ff_hot pair
slow with cold and fast with hot, where temperature partly offsets process. The extremes are the other
pairings, slow and hot at low supply and fast and cold at high supply. Their spread, 1.852 to 3.000 (a ratio
of 1.62), is narrower than the window's 1.667, but the gain was centred 2.7 % too low for it.

Fix: R is 24 segments of 47.4 um (1.155 MOhm at tt on the kit's model), which raises the gain by 2.7 % and
puts both extremes about 1.4 % inside the window. Both crossings stay in `benches/crossings.toml`.

A first setting of 47.6 um read 2.372 to 2.380 nA/fF at tt (`signoff sim signoff/canal.toml step --corner
tt`). Scaled to the two extremes it would have left about 1.0 % at the low end and 1.8 % at the high one, so R
was shortened to 47.4 um.

In the CI run of d39b6f8 the gain reads 1.968 to 1.970 (ss_cold), 2.382 to 2.394 (tt) and 2.969 nA/fF
(ff_hot), and chain_function 2.394 nA/fF. The rest current rises with the gain, to 1.178 uA at tt (chain).
At the crossings (`make crossings`, step bench on the circuit of d39b6f8) ss_hot_lv reads 1.903 to 1.906 and
ff_cold_hv 3.072 to 3.081 nA/fF, 1.5 and 1.4 % inside the window. The four passive crossings still miss, at
3.287, 3.181, 1.835 and 1.78 nA/fF.
