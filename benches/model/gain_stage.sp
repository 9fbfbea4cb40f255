Gain stage settled gain with the sensor clock running

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 100n

* POWER-DOWN RELEASED
vpd pds 0 0
rpd pds pd 1k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 1k

* PHASES
* As in the charge amplifier's bench: s1 from 50.1 to 99.9 us of every 100 us cycle.
vs1 s1s 0 pulse(0 {vdd} 50.1u 5n 5n 49.79u 100u)
rs1 s1s s1 1k
vs1b s1bs 0 pulse({vdd} 0 50.1u 5n 5n 49.79u 100u)
rs1b s1bs s1b 1k
vs2 s2s 0 pulse({vdd} 0 49.895u 5n 5n 50.195u 100u)
rs2 s2s s2 1k
vs2b s2bs 0 pulse(0 {vdd} 49.895u 5n 5n 50.195u 100u)
rs2b s2bs s2b 1k
vst strbs 0 0
rst strbs strb 1k

* INPUT
* The charge amplifier's output, taken as a copy of vcm plus a level: vcm for cycles 0 to 6,
* vcm + 50 mV for cycles 7 to 10 and vcm - 50 mV for cycles 11 to 14, each set in an s2.
xbias ib_ca ib_gs ib_lp ib_hp ib_os vcm pd pdb vdd 0 bias
xdca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlp ib_lp ib_lp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhp ib_hp ib_hp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdos ib_os ib_os 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
evcm vcm_copy 0 vcm 0 1
vlevel in_src vcm_copy pwl(0 0 710u 0 710.1u 50m 1110u 50m 1110.1u -50m)
rin in_src in 1k

* BLOCK UNDER TEST AND ITS LOAD
xgs in out vcm ib_gs s1 s1b s2 s2b pd pdb vdd 0 gain_stage
xcmp out vcm strb cmp pd pdb vdd 0 comparator
clp out 0 250f

.control
save v(in) v(out)
tran 1u 1505u
wrdata gain_stage.txt v(in) v(out)
.endc
.end
