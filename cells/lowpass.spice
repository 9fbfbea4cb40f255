* Lossy switched-capacitor integrator on clk_lp

.subckt lowpass in out vcm ib l1 l1b l2 l2b rst rstb pd pdb vdd vss

* OTA
* The integrator's summing node x is the inverting input.
xota out vcm x ib pd pdb vdd vss ota ktail=2 ksrc=2

* CAPACITORS
* Unit 250 fF. Ci/Cd = 7.1 sets 21 Hz at 1 kHz, Cin/Cd = 1 the DC gain.
xcin  cin_a cin_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd   cd_a cd_b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci   x out sky130_fd_pr__cap_mim_m3_1 w=29.64 l=29.64

* INPUT CAPACITOR, SAMPLE IN L1
xs1n  in l1 cin_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs1p  in l1b cin_a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2n  cin_b l1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs2p  cin_b l1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT CAPACITOR, TRANSFER IN L2
xs3n  cin_a l2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs3p  cin_a l2b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4n  cin_b l2 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xs4p  cin_b l2b x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DAMPING CAPACITOR, CLEARED IN L1
xd1n  cd_a l1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p  cd_a l1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2n  cd_b l1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd2p  cd_b l1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DAMPING CAPACITOR, ACROSS CI IN L2
xd3n  cd_b l2 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd3p  cd_b l2b x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4n  cd_a l2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd4p  cd_a l2b out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* RESET
xr1n  x rst out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xr1p  x rstb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD
cw1 cin_a vss 3f
cw2 cin_b vss 3f
cw3 cd_a vss 3f
cw4 cd_b vss 3f
cw5 x vss 5f
cw6 out vss 10f
.ends lowpass
