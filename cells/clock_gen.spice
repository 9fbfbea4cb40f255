.subckt clock_gen clk_s clk_lp clk_hp pd cal_en ready
+ s1 s1b s2 s2b rf rfb l1 l1b l2 l2b hc hcb hd hdb strb rl rlb rh rhb
+ exc cal t0 t1 t2 t3 t4 t5 pdi pdib
+ ctl_clk ctl_rst ctl_cal_en ctl_clk_hp cmp
+ d_ready d_exc d_cal d_rst_lp d_rst_hp d_cr d_t0 d_t1 d_t2 d_t3 d_t4 d_t5
+ vdd vss

* POWER-DOWN
xpd1 pd vss vss vdd vdd pdn sky130_fd_sc_hd__inv_1
xpd2 pdn vss vss vdd vdd pdq sky130_fd_sc_hd__inv_1
xpd3 pdn vss vss vdd vdd pdi sky130_fd_sc_hd__inv_4
xpd4 pdq vss vss vdd vdd pdib sky130_fd_sc_hd__inv_4

* SENSOR CLOCK
* Phases and strobe are gated at the first gate, so they stay still in power-down.
xcs1 clk_s pdn vss vss vdd vdd csn sky130_fd_sc_hd__nand2_1
xcs2 csn vss vss vdd vdd cs sky130_fd_sc_hd__inv_1
* The comparator strobes only while the SAR runs, so it neither kicks the gain stage nor
* draws current in normal operation. cal changes just after clk_s rises, so the strobes at
* the two ends of the search are late or short; the logic never reads those.
* The strobe comes 0.5 to 0.75 us after clk_s rises, once the switching of the edge has settled
* on the held gain-stage output.
xrst cs cst vss sky130_fd_pr__res_high_po w=0.35 l=1100
xcst cst vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xmtn cstn cst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp cstn cst vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=4 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xcs8 cstn vss vss vdd vdd cstd sky130_fd_sc_hd__inv_1
* A second delay ends the strobe about 50 ns later, once the StrongARM has resolved. The SR
* latch then holds the decision and the logic takes it at the strobe's falling edge. A
* regenerated StrongARM held for a microsecond swapped its state within one solver step.
xrst2 cstd cst2 vss sky130_fd_pr__res_high_po w=0.35 l=430
xcst2 cst2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xmtn2 cst2n cst2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmtp2 cst2n cst2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=4 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xcs9 cst2n vss vss vdd vdd cst2p sky130_fd_sc_hd__inv_1
xcs10 cst2p vss vss vdd vdd cst2e sky130_fd_sc_hd__inv_1
xcs3 cstd pdn d_cal cst2e vss vss vdd vdd strbn sky130_fd_sc_hd__nand4_1
xcs7 strbn vss vss vdd vdd strb sky130_fd_sc_hd__inv_2

* The logic clock keeps running in power-down.
xcs4 clk_s vss vss vdd vdd ckn sky130_fd_sc_hd__inv_1
xcs5 ckn vss vss vdd vdd ctl_clk sky130_fd_sc_hd__inv_1

* The RC sets every s1/s2 gap. The long-channel receiver keeps the
* crowbar current of the slow edge near a microampere.
xrs cs csr vss sky130_fd_pr__res_high_po w=0.35 l=430
xcsd csr vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xmsn csdn csr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsp csdn csr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=4 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xcs6 csdn vss vss vdd vdd csd sky130_fd_sc_hd__inv_1

xs1 cs csd vss vss vdd vdd s1n sky130_fd_sc_hd__nand2_1
xs2 s1n vss vss vdd vdd s1 sky130_fd_sc_hd__inv_2
xs3 s1 vss vss vdd vdd s1b sky130_fd_sc_hd__inv_2
xs4 cs csd vss vss vdd vdd s2p sky130_fd_sc_hd__nor2_1
xs5 s2p vss vss vdd vdd s2b sky130_fd_sc_hd__inv_2
xs6 s2b vss vss vdd vdd s2 sky130_fd_sc_hd__inv_2

* OUTPUT REFRESH
* rf closes the output mirror's refresh switch late in s1, once the hold has settled after
* the damping capacitor's recharge, and opens it with s1. It is high in power-down, so the
* pass gate's pull-up turns the mirror off through the switch.
xrr cs crr vss sky130_fd_pr__res_high_po w=0.35 l=3000
xcrd crr vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38
xmrn crdn crr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrp crdn crr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=4 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xrf1 crdn vss vss vdd vdd crd sky130_fd_sc_hd__inv_1
xrf2 cs crd vss vss vdd vdd rfw sky130_fd_sc_hd__nand2_1
xrf3 rfw pdn vss vss vdd vdd rf sky130_fd_sc_hd__nand2_2
xrf4 rf vss vss vdd vdd rfb sky130_fd_sc_hd__inv_2

* LOW-PASS CLOCK
xcl1 clk_lp pdn vss vss vdd vdd cln sky130_fd_sc_hd__nand2_1
xcl2 cln vss vss vdd vdd cl sky130_fd_sc_hd__inv_1

xrl cl clr vss sky130_fd_pr__res_high_po w=0.35 l=430
xcld clr vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xmln cldn clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmlp cldn clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=4 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xcl3 cldn vss vss vdd vdd cld sky130_fd_sc_hd__inv_1

xl1 cl cld vss vss vdd vdd l2n sky130_fd_sc_hd__nand2_1
xl2 l2n vss vss vdd vdd l2 sky130_fd_sc_hd__inv_2
xl3 l2 vss vss vdd vdd l2b sky130_fd_sc_hd__inv_2
xl4 cl cld vss vss vdd vdd l1p sky130_fd_sc_hd__nor2_1
xl5 l1p vss vss vdd vdd l1b sky130_fd_sc_hd__inv_2
xl6 l1b vss vss vdd vdd l1 sky130_fd_sc_hd__inv_2

* HIGH-PASS BLEED
* d_cr changes only while clk_s is high, so the gated term cannot glitch.
xh1 d_cr vss vss vdd vdd crn sky130_fd_sc_hd__inv_1
xh2 cs crn pdq vss vss vdd vdd hx sky130_fd_sc_hd__nor3_1

xrh hx hr vss sky130_fd_pr__res_high_po w=0.35 l=430
xchd hr vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
xmhn hdn hr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhp hdn hr vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=4 nf=1 ad=0.365 as=0.365 pd=3.1 ps=3.1
xh3 hdn vss vss vdd vdd hxd sky130_fd_sc_hd__inv_1

xh4 hx hxd vss vss vdd vdd hdq sky130_fd_sc_hd__nand2_1
xh5 hdq vss vss vdd vdd hd sky130_fd_sc_hd__inv_2
xh6 hd vss vss vdd vdd hdb sky130_fd_sc_hd__inv_2
xh7 hx hxd vss vss vdd vdd hcp sky130_fd_sc_hd__nor2_1
xh8 hcp vss vss vdd vdd hcb sky130_fd_sc_hd__inv_2
xh9 hcb vss vss vdd vdd hc sky130_fd_sc_hd__inv_2

* RESETS
xr1 d_rst_lp pdq vss vss vdd vdd rln sky130_fd_sc_hd__nor2_1
xr2 rln vss vss vdd vdd rl sky130_fd_sc_hd__inv_2
xr3 rl vss vss vdd vdd rlb sky130_fd_sc_hd__inv_2
xr4 d_rst_hp pdq vss vss vdd vdd rhn sky130_fd_sc_hd__nor2_1
xr5 rhn vss vss vdd vdd rh sky130_fd_sc_hd__inv_2
xr6 rh vss vss vdd vdd rhb sky130_fd_sc_hd__inv_2

* ENABLES AND TRIM
xe1 d_exc vss vss vdd vdd excn sky130_fd_sc_hd__inv_1
xe2 excn vss vss vdd vdd exc sky130_fd_sc_hd__inv_2
xe3 d_cal vss vss vdd vdd caln sky130_fd_sc_hd__inv_1
xe4 caln vss vss vdd vdd cal sky130_fd_sc_hd__inv_2
xt00 d_t0 vss vss vdd vdd t0n sky130_fd_sc_hd__inv_1
xt01 t0n vss vss vdd vdd t0 sky130_fd_sc_hd__inv_2
xt10 d_t1 vss vss vdd vdd t1n sky130_fd_sc_hd__inv_1
xt11 t1n vss vss vdd vdd t1 sky130_fd_sc_hd__inv_2
xt20 d_t2 vss vss vdd vdd t2n sky130_fd_sc_hd__inv_1
xt21 t2n vss vss vdd vdd t2 sky130_fd_sc_hd__inv_2
xt30 d_t3 vss vss vdd vdd t3n sky130_fd_sc_hd__inv_1
xt31 t3n vss vss vdd vdd t3 sky130_fd_sc_hd__inv_2
xt40 d_t4 vss vss vdd vdd t4n sky130_fd_sc_hd__inv_1
xt41 t4n vss vss vdd vdd t4 sky130_fd_sc_hd__inv_2
xt50 d_t5 vss vss vdd vdd t5n sky130_fd_sc_hd__inv_1
xt51 t5n vss vss vdd vdd t5 sky130_fd_sc_hd__inv_2

* READY
xy1 d_ready pdn vss vss vdd vdd readyn sky130_fd_sc_hd__nand2_1
xy2 readyn vss vss vdd vdd ready sky130_fd_sc_hd__inv_2

* LOGIC INPUTS
xk1 clk_hp pdn vss vss vdd vdd hpn sky130_fd_sc_hd__nand2_1
xk2 hpn vss vss vdd vdd ctl_clk_hp sky130_fd_sc_hd__inv_1
xk3 cal_en vss vss vdd vdd calenn sky130_fd_sc_hd__inv_1
xk4 calenn vss vss vdd vdd ctl_cal_en sky130_fd_sc_hd__inv_1
xk5 pdq por vss vss vdd vdd rstn sky130_fd_sc_hd__nor2_1
xk6 rstn vss vss vdd vdd ctl_rst sky130_fd_sc_hd__inv_1

* POWER-ON RESET
* Supply detector. The diode lifts x against a pull-down that is on only while the
* reset is held. In weak inversion the pull-down wins on its larger gate drive, and
* above about 1.2 V the diode wins on its size. Once released nothing conducts.
xmx1 vdd vdd x vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2 x pora vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmx3 pora x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx4 pora x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Release delay. y charges slowly through the long stack and is cleared at once
* while pora is high. The diode-connected device empties y when vdd falls.
xmy1 y pora vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmy2 y pora yp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmy3 yp1 pora yp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmy4 yp2 pora yp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmy5 yp3 pora vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmy6 vdd vdd y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xmy7 por y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmy8 por y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD
cw_cst cst vss 2f
cw_cst2 cst2 vss 2f
cw1 cs vss 4f
cw2 csn vss 4f
cw44 ckn vss 2f
cw3 csr vss 2f
cw4 csdn vss 2f
cw5 csd vss 3f
cw6 s1n vss 3f
cw7 s2p vss 3f
cw8 cl vss 4f
cw9 cln vss 2f
cw10 clr vss 2f
cw11 cldn vss 2f
cw12 cld vss 3f
cw13 l2n vss 3f
cw14 l1p vss 3f
cw15 hx vss 4f
cw16 hr vss 2f
cw17 hdn vss 2f
cw18 hxd vss 3f
cw19 hdq vss 3f
cw20 hcp vss 3f
cw21 crn vss 2f
cw22 pdn vss 8f
cw23 pdq vss 6f
cw24 rln vss 2f
cw25 rhn vss 2f
cw26 readyn vss 2f
cw27 x vss 2f
cw29 pora vss 3f
cw30 yp1 vss 1f
cw45 yp2 vss 1f
cw46 yp3 vss 1f
cw31 por vss 2f
cw32 rstn vss 2f
cw33 hpn vss 2f
cw34 calenn vss 2f
cw35 excn vss 2f
cw36 caln vss 2f
cw37 t0n vss 2f
cw38 t1n vss 2f
cw39 t2n vss 2f
cw40 t3n vss 2f
cw41 t4n vss 2f
cw42 t5n vss 2f
cw43 cmp vss 5f
cw47 crr vss 2f
cw48 crdn vss 2f
cw49 crd vss 3f
cw50 rfw vss 3f
.ends clock_gen
