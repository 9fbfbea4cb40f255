* Charge integrator with its offset-trim array

.subckt charge_amp com out vcm ib s2 s2b b0 b1 b2 b3 b4 b5 bz bh pd pdb vdd vss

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

* TRIM ARRAY
* Unit about 6.6 fF, and 6.8 fF with the wiring to com that the layout adds.
* Instances are repeated for the common-centroid layout.

xc0_0 com b0 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67

xc1_0 com b1 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc1_1 com b1 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67

xc2_0 com b2 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc2_1 com b2 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc2_2 com b2 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc2_3 com b2 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67

xc3_0 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc3_1 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc3_2 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc3_3 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc3_4 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc3_5 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc3_6 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc3_7 com b3 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67

xc4_0 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_1 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_2 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_3 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_4 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_5 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_6 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_7 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_8 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_9 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_10 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_11 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_12 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_13 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_14 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc4_15 com b4 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67

xc5_0 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_1 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_2 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_3 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_4 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_5 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_6 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_7 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_8 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_9 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_10 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_11 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_12 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_13 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_14 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_15 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_16 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_17 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_18 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_19 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_20 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_21 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_22 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_23 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_24 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_25 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_26 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_27 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_28 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_29 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_30 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xc5_31 com b5 sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67

xcz_0 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_1 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_2 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_3 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_4 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_5 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_6 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_7 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_8 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_9 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_10 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_11 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_12 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_13 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_14 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_15 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_16 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_17 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_18 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_19 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_20 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_21 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_22 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_23 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_24 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_25 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_26 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_27 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_28 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_29 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_30 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67
xcz_31 com bz sky130_fd_pr__cap_mim_m3_1 w=1.67 l=1.67

xch com bh sky130_fd_pr__cap_mim_m3_1 w=1.14 l=1.14

.ends charge_amp
