* Charge integrator with plate drivers and offset-trim array

.subckt charge_amp com plate_p plate_n out vcm vref ib s1 s1b s2 s2b exc cal t0 t1 t2 t3 t4 t5 pd pdb vdd vss

* INTEGRATOR
xamp out vhold com ib pd pdb vdd vss ota
* one plate, so the gain tracks a single MIM width bias
xcfb com out sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* REFERENCE HOLD
* vcm is sampled with the reset and held through s1. The vcm ladder is kicked by
* the gain stage in s1, and through the integrator's noise gain of about 5 that
* kick fed back into the gain stage input and slowed settling to about 90 us.
xhn vhold s2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhp vhold s2b vcm vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xchold vhold vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* RESET DURING S2
xrn com s2 out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp com s2b out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PLATE DRIVERS
* Each driver is a cross-coupled NOR pair, so its vref and vss switches never conduct together.
* Gate lengths of 0.5 um keep the drivers' leakage in power-down low at ff_hot.

xnap gbp s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbp gbp exc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncp gbp s1 gmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndp gmp exc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiap gp gbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibp gp gbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhap hmp gbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhbp hip lop hmp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhcp hip gbp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhdp hip lop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlap lmp gp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlbp lop hip lmp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlcp lop gp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldp lop hip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrp plate_p hip vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsgp plate_p lop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xnan gbn s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbn gbn exc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncn gbn s2 gmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndn gmn exc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xian gn gbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibn gn gbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhan hmn gbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhbn hin lon hmn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhcn hin gbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhdn hin lon vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlan lmn gn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlbn lon hin lmn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlcn lon gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldn lon hin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrn plate_n hin vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsgn plate_n lon vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TRIM DRIVERS
* These switch whether or not exc is high.

xna0 gb0 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb0 gb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc0 gb0 s1 gm0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd0 gm0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xia0 g0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xib0 g0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha0 hm0 gb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhb0 hi0 lo0 hm0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhc0 hi0 gb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd0 hi0 lo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla0 lm0 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb0 lo0 hi0 lm0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc0 lo0 g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld0 lo0 hi0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr0 b0 hi0 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsg0 b0 lo0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

xna1 gb1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb1 gb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc1 gb1 s1 gm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd1 gm1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xia1 g1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xib1 g1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha1 hm1 gb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhb1 hi1 lo1 hm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhc1 hi1 gb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd1 hi1 lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla1 lm1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb1 lo1 hi1 lm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc1 lo1 g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld1 lo1 hi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr1 b1 hi1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsg1 b1 lo1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

xna2 gb2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb2 gb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc2 gb2 s1 gm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd2 gm2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xia2 g2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xib2 g2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha2 hm2 gb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhb2 hi2 lo2 hm2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhc2 hi2 gb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd2 hi2 lo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla2 lm2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb2 lo2 hi2 lm2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc2 lo2 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld2 lo2 hi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr2 b2 hi2 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsg2 b2 lo2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

xna3 gb3 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb3 gb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc3 gb3 s1 gm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd3 gm3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xia3 g3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xib3 g3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha3 hm3 gb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhb3 hi3 lo3 hm3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhc3 hi3 gb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd3 hi3 lo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla3 lm3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb3 lo3 hi3 lm3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc3 lo3 g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld3 lo3 hi3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr3 b3 hi3 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsg3 b3 lo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

xna4 gb4 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb4 gb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc4 gb4 s1 gm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd4 gm4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xia4 g4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xib4 g4 gb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha4 hm4 gb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhb4 hi4 lo4 hm4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhc4 hi4 gb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd4 hi4 lo4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla4 lm4 g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb4 lo4 hi4 lm4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc4 lo4 g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld4 lo4 hi4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr4 b4 hi4 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg4 b4 lo4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xna5 gb5 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb5 gb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc5 gb5 s1 gm5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd5 gm5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xia5 g5 gb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xib5 g5 gb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xha5 hm5 gb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhb5 hi5 lo5 hm5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhc5 hi5 gb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhd5 hi5 lo5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xla5 lm5 g5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlb5 lo5 hi5 lm5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlc5 lo5 g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xld5 lo5 hi5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsr5 b5 hi5 vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsg5 b5 lo5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* zero-code group in antiphase while powered
xnaz gbz s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbz gbz pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xncz gbz s2 gmz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndz gmz pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiaz gz gbz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibz gz gbz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhaz hmz gbz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhbz hiz loz hmz vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhcz hiz gbz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhdz hiz loz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlaz lmz gz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlbz loz hiz lmz vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlcz loz gz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldz loz hiz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrz bz hiz vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsgz bz loz vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* half unit in antiphase during calibration, for round-to-nearest
xnah gbh s2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnbh gbh cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnch gbh s2 gmh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndh gmh cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiah gh gbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xibh gh gbh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhah hmh gbh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhbh hih loh hmh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhch hih gbh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhdh hih loh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlah lmh gh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlbh loh hih lmh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlch loh gh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xldh loh hih vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsrh bh hih vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsgh bh loh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TRIM ARRAY
* Unit about 7 fF. Instances are repeated for the common-centroid layout.

xc0_0 com b0 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72

xc1_0 com b1 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc1_1 com b1 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72

xc2_0 com b2 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc2_1 com b2 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc2_2 com b2 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc2_3 com b2 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72

xc3_0 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc3_1 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc3_2 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc3_3 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc3_4 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc3_5 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc3_6 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc3_7 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72

xc4_0 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_1 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_2 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_3 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_4 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_5 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_6 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_7 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_8 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_9 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_10 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_11 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_12 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_13 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_14 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc4_15 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72

xc5_0 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_1 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_2 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_3 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_4 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_5 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_6 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_7 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_8 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_9 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_10 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_11 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_12 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_13 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_14 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_15 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_16 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_17 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_18 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_19 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_20 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_21 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_22 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_23 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_24 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_25 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_26 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_27 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_28 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_29 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_30 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xc5_31 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72

xcz_0 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_1 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_2 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_3 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_4 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_5 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_6 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_7 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_8 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_9 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_10 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_11 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_12 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_13 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_14 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_15 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_16 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_17 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_18 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_19 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_20 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_21 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_22 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_23 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_24 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_25 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_26 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_27 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_28 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_29 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_30 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72
xcz_31 com bz sky130_fd_pr__cap_mim_m3_1 w=1.72 l=1.72

xch com bh sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17

* WIRE LOAD
cw1 com vss 40f
cw2 vhold vss 5f
cw3 b0 vss 2.5f
cw4 b1 vss 3f
cw5 b2 vss 4f
cw6 b3 vss 6f
cw7 b4 vss 10f
cw8 b5 vss 18f
cw9 bz vss 18f
cw10 bh vss 2f
cw11 hip vss 1f
cw12 lop vss 1f
cw13 hin vss 1f
cw14 lon vss 1f
cw15 hi0 vss 1f
cw16 lo0 vss 1f
cw17 hi1 vss 1f
cw18 lo1 vss 1f
cw19 hi2 vss 1f
cw20 lo2 vss 1f
cw21 hi3 vss 1f
cw22 lo3 vss 1f
cw23 hi4 vss 1f
cw24 lo4 vss 1f
cw25 hi5 vss 1f
cw26 lo5 vss 1f
cw27 hiz vss 1f
cw28 loz vss 1f
cw29 hih vss 1f
cw30 loh vss 1f
.ends charge_amp
