* StrongARM comparator with input sampling and an SR latch

.subckt comparator inp inn clk out pd pdb vdd vss

* STROBE
xga ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgb ckb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgc ckb clk gm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgd gm pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgi ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xgj ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* LATCH CLOCK
* The latch fires a few ns after ck and resets at once when ck falls, so it
* never evaluates while the sampling switches conduct.
xda dl1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdb dl1 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdc dl2 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcd1 dl1 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xdd dl2 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xea ckdb ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xeb ckdb dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xec ckdb ck em vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xed em dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xei ckd ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xej ckd ckdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SAMPLING CLOCK
* The switches open with ck and close a few ns after the latch has reset.
xfa dl3 ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb dl3 ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfc dl4 dl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcd3 dl3 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xfd dl4 dl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha hm ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhb trk dl4 hm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xhc trk ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd trk dl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhi trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhj trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* INPUT SAMPLING
* Both gates are sampled onto equal capacitors before the strobe, so each input
* sees the same impedance and the kickback is common-mode.
xsnp gp trk inp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xspp gp trkb inp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsnn gn trk inn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xspn gn trkb inn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcp gp vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcn gn vss sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* STRONGARM LATCH
* The tail turns on through an RC of about 5 ns. Switched by the sharp ckd edge, the latch
* discharged and regenerated within one accepted solver step of about 2 ns, and the step
* landed on either state. The ramp makes the solver follow the discharge, so regeneration
* starts from the difference that the input pair has built up.
xrt ckd ckt vss sky130_fd_pr__res_high_po w=0.35 l=108
xct ckt vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xmt tail ckt vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 um^2 per input device for offset
xm1 xa gp tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm2 xb gn tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xm3 da db xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 db da xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 da db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 db da vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 fF on each latch node slows the regeneration to a few ns, longer than the solver's
* steps, which at 1.98 V still resolved the latch within one step of 1.7 ns.
xcla da vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xclb db vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xm7 da ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm8 db ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm9 xa ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm10 xb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SR LATCH AND BUFFER
* da and db each drive one NOR gate, so the latch nodes see equal loads in either state.
* The gates pass a decision only while clk is high: as clk falls they close before ckd
* starts the reset, which had set the latch again while da and db recovered.
xia sa da vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xia2 set ckb sa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xib set da vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xib2 set ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xic ra db vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xic2 rst ckb ra vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xid rst db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xid2 rst ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqa qm rst vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqb q qb qm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xqc q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqd q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xra rm set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrb qb q rm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xrc qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrd qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoa out qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xob out qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD
cw1 gp vss 3f
cw2 gn vss 3f
cw3 xa vss 2f
cw4 xb vss 2f
cw5 da vss 2f
cw6 db vss 2f
cw7 ckd vss 3f
cw15 ckt vss 2f
cw10 dl1 vss 2f
cw11 dl3 vss 2f
cw8 q vss 1f
cw9 qb vss 1f
.ends comparator
