* Switched-capacitor high-pass with a bled integrating capacitor

.subckt highpass in out vcm ib hc hcb hd hdb rst rstb pd pdb vdd vss

* OTA
xota out vcm x ib pd pdb vdd vss ota ktail=2 ksrc=2

* CAPACITORS
* Ci/Cr = 180 sets 35 mHz at 40 Hz, and C1 = 25/32 (Ci + Cr) the gain.
xc1   in x sky130_fd_pr__cap_mim_m3_1 w=42.06 l=42.06
xci   x out sky130_fd_pr__cap_mim_m3_1 w=47.48 l=47.48
xcr   cr_a cr_b sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* BLEED, CR ACROSS CI WHILE HC
* Every switch on x and cr_a is a transmission gate. The p+ diffusions there carry
* about 8 % more isolated sidewall than the n+ ones, because the kit's p+ sidewall
* leaks that much less, and the net junction current into x then cancels at 70 C.
xc1n  cr_a hc x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc1p  cr_a hcb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1324 as=0.1324 pd=1.504 ps=1.504
xc2n  cr_b hc out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc2p  cr_b hcb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BLEED, CR DUMPED WHILE HD
xd1n  cr_a hd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p  cr_a hdb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1324 as=0.122 pd=1.504 ps=1.42
xd2n  cr_b hd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p  cr_b hdb vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET
xr1n  x rst out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1p  x rstb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1324 as=0.122 pd=1.504 ps=1.42

* WIRE LOAD
cw1 cr_a vss 2f
cw2 cr_b vss 2f
cw3 x vss 5f
cw4 out vss 10f
.ends highpass
