* Sample-and-hold and V-to-I in one loop, with the x4 output mirror

.subckt output_stage in iout vref vcm ib s1 s1b s2 s2b rf rfb pd pdb vdd vss

* HOLD OTA
* The pass device inverts, so the feedback from n returns to the non-inverting input.
xota p x vcm ib pd pdb vdd vss ota ktail=2 ksrc=2 win=1 lin=16

* PASS DEVICE, CASCODE AND RESISTOR
xmp   pc p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc  n vbc pc vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R is 1.15 MOhm, which centres the untrimmed gain between its ends, ss at 70 C and 1.62 V with passives
* high and ff at 0 C and 1.98 V with them low. Its 24 segments' contact heads count, so the schematic has them.
xr1   n r1 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr2   r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr3   r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr4   r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr5   r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr6   r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr7   r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr8   r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr9   r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr10  r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr11  r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr12  r11 r12 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr13  r12 r13 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr14  r13 r14 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr15  r14 r15 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr16  r15 r16 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr17  r16 r17 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr18  r17 r18 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr19  r18 r19 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr20  r19 r20 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr21  r20 r21 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr22  r21 r22 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr23  r22 r23 vss sky130_fd_pr__res_high_po w=0.35 l=47.4
xr24  r23 vss vss sky130_fd_pr__res_high_po w=0.35 l=47.4

* OUTPUT MIRROR X4
* The mirror's gate g is held on its own capacitor across both sensor edges, which move p,
* and takes p only while rf is high, late in s1.
xmm   mc g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmmc  iout vbm mc vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* REFRESH OF THE MIRROR'S GATE
* A transmission gate, because g sits about 0.9 V below vdd, where neither device alone
* conducts at 1.62 V. The dummies take back most of the channel charge that each switch
* leaves when it opens. rf and rfb are one inverter apart, and their overlap charge hit
* g as a 25 nA spike of iout at each opening (ff_hot), so the switch reaches g through
* xrg, which spreads it over 0.2 us.
xrn   p rf gs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrp   p rfb gs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrdn  gs rfb gs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdp  gs rf gs vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrg   gs g vss sky130_fd_pr__res_high_po w=0.35 l=215  $ 200 kOhm
* ngspice's gmin on the junctions at gs drains about 5 pA on the schematic, more than the
* kit's leakage at 27 C, and the extracted stage droops about three times faster. cg is
* sized against that: at 1.8 pF g falls by about 0.5 mV over a cycle (extracted, tt).
xcg   g vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF against vdd, the mirror's source

* COMPENSATION
xcc   p n sky130_fd_pr__cap_mim_m3_1 w=21.2 l=21.2

* OUTPUT FILTER
* iout's wiring couples to the pass path by a few tens of aF, and at every s1 and s2 edge the
* extracted stage kicked the stimulator's diode for about 4 ns, by 84 nA at ff_hot with the longer
* iout line of 1e3bb2b. 0.5 pF to vss takes that charge at well under a millivolt, and with the
* diode's 1/gm of about 40 kOhm it delays iout's update by about 20 ns.
xcio  iout vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* CASCODE BIAS
* The mirror's cascode has a gate line of its own. Shared with the pass cascode, it took
* about 3 fC from pc at each s1 edge, where p falls by 370 mV, and iout dipped by 30 nA.
xmb   vbc ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd   vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmb2  vbm ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2  vbm vbm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* HOLD CAPACITORS
* Unit 125 fF. Cs = Cf = 4 units set unity gain. Cv (2 units) adds vref/2 at n.
* The damping capacitor (4 units) samples n against vss and returns it to x, three of
* its units swinging their bottom plates from vss to vdd. That removes exactly
* 1.5 Cf vcm, so the switched charge is taken from vdd, vss and vref and not from
* the vcm ladder, whose 2.25 MOhm cannot restore it within a phase.
xcf1 x n sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcf2 x n sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcf3 x n sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcf4 x n sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcs1 y cs_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcs2 y cs_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcs3 y cs_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcs4 y cs_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcv1 cv_a cv_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcv2 cv_a cv_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcd1 cd_a cd_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcd2 cd_a cd_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcd3 cd_a cd_b sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcd4 cd_a vss sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
* Cx (10 units) from x to vcm keeps the feedback factor in s1 near that of s2. With Cf
* alone the sample phase had 18 degrees of margin at 0.1 uA.
xcx1 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx2 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx3 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx4 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx5 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx6 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx7 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx8 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx9 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756
xcx10 x vcm sky130_fd_pr__cap_mim_m3_1 w=7.756 l=7.756

* SAMPLE IN S1
xa1n  y s1 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa1p  y s1b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2n  cs_b s1 in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2p  cs_b s1b in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3n  cv_a s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4n  cv_b s1 vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa5n  cd_a s1 n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa6n  cd_b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* UPDATE IN S2
xb1n  y s2 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p  y s2b x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2n  cs_b s2 vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2p  cs_b s2b vcm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3n  cv_a s2 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3p  cv_a s2b x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb4n  cv_b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb5n  cd_a s2 x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb5p  cd_a s2b x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb6p  cd_b s2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN
* p and vbc go to vdd, so the pass device, the mirror and both cascodes are off. rf is
* high in power-down, so g follows p.
* xq1 is long because at minimum length it leaked 0.7 nA onto p at ff_hot, which cut the
* hold loop's gain by four and moved its offset by 0.5 mV.
xq1   p pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq2   vbc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xq3   vbm pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD
cw1 p vss 10f
cw2 n vss 20f
cw3 pc vss 3f
cw4 mc vss 5f
cw13 g vss 5f
cw15 gs vss 2f
cw5 vbc vss 5f
cw14 vbm vss 5f
cw6 x vss 5f
cw7 y vss 3f
cw8 cs_b vss 3f
cw9 cv_a vss 3f
cw10 cv_b vss 3f
cw11 cd_a vss 3f
cw12 cd_b vss 3f
.ends output_stage
