* Fully damped switched-capacitor amplifier, gain 4

.subckt gain_stage in out vcm ib s1 s1b s2 s2b pd pdb vdd vss

* AMPLIFIER
xamp out vcm sum ib pd pdb vdd vss ota
xcf sum out sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* SAMPLING CAPACITOR, FOUR UNITS
xcs0 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs1 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs3 top bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* DAMPING CAPACITOR
* It holds the old output in s1 and returns it to the summing node in s2, which
* removes the charge that cf kept from the previous update. Its fixed plate is on
* vss rather than vcm, because the output swing would otherwise kick the vcm ladder.
xcd damp vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* SWITCHES
xnia top s1 in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpia top s1b in vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnib top s2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpib top s2b vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnic bot s1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpic bot s1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnid bot s2 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpid bot s2b sum vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnda damp s1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpda damp s1b out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xndb damp s2 sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdb damp s2b sum vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* WIRE LOAD
cw1 sum vss 5f
cw2 top vss 5f
cw3 bot vss 5f
cw4 damp vss 3f
.ends gain_stage
