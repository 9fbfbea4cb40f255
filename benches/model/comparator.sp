Comparator threshold and polarity against vcm, from a slow input ramp

vdd vdd 0 {vdd}
vpd pds 0 0
rpd pds pd 1k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 1k

* STROBE
* 50 ns pulses 1 us into every 100 us sensor cycle, as clock_gen makes them during the
* search. The pulse train runs one period past the end, because ngspice skipped the last
* period of a pulse source.
vst strbs 0 pulse(0 {vdd} 1u 5n 5n 45n 100u 42)
rst strbs strb 1k

* INPUTS
* inn is the macro's vcm. inp stands for the held gain stage output (about 0.5 pF behind
* 135 kOhm) and ramps from vcm + ramp_from by ramp_step per strobe over 41 strobes, so
* each strobe sees its own level. It is taken from a copy of vcm, so that its charge does
* not return through the vcm node.
xbias ib_ca ib_gs ib_lp ib_hp ib_os vcm pd pdb vdd 0 bias
xdca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdgs ib_gs ib_gs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlp ib_lp ib_lp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhp ib_hp ib_hp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdos ib_os ib_os 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
evcm vcm_copy 0 vcm 0 1
vramp inp_src vcm_copy pwl(0 {ramp_from-0.01*ramp_step} 4.1m {ramp_from+40.99*ramp_step})
rinp inp_src inp 135k
cinp inp 0 0.5p

xdut inp vcm strb cmp pd pdb vdd 0 comparator
cout cmp 0 5f

.control
save v(cmp) v(inp) v(vcm)
tran 1u 4.1m
wrdata comparator.txt v(cmp) v(inp) v(vcm)
.endc
.end
