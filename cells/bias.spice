* Beta-multiplier bias with start-up, power-down, OTA currents and vcm

.subckt bias ib_ca ib_gs ib_lp ib_hp ib_os vcm pd pdb vdd vss

* BETA MULTIPLIER
* Weak inversion: I = n*UT*ln(8)/R, about 50 nA per branch with 1.46 MOhm.
xm1   vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2   vbp vbn ns vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=33 ps=33
xm3   vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1   ns vss vss sky130_fd_pr__res_high_po w=0.35 l=1560

* START-UP
* The sense device holds kick low while vbn is up; a stack of long devices keeps the
* pull-up near 20 nA so the start-up costs little once the core runs.
xms1  k1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2  k2 pd k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms3  k3 pd k2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms6  k4 pd k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms7  kick pd k4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms4  kick vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms5  vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OTA CURRENTS
* Unit fingers of the core's PMOS, 50 nA each.
xmo1  ib_ca vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2  ib_gs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmo3  ib_lp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo4  ib_hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo5  ib_os vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCM LADDER AND BUFFER
* Every stage returns its switched charge through vcm, so the 2 x 4.5 MOhm ladder only sets the
* level and a follower drives the node, with 5 pF of MIM on its output.
xmh   lt pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt   lt vmid vss sky130_fd_pr__res_high_po w=0.35 l=4850
xrb   vmid lb vss sky130_fd_pr__res_high_po w=0.35 l=4850
xmf   lb pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm   vmid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xmo6  ib_vcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf  vcm vmid vcm ib_vcm pd pdb vdd vss ota
xcv   vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* POWER-DOWN
xmq1  vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* kick is held low in power-down. Left floating, it kept the pull-up stack's charge for
* milliseconds at 0 C and xms5 ran microamperes from vbp into vbn.
xmq5  kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmq2  vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmq3  vmid pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD
cw1 vbn vss 5f
cw2 vbp vss 10f
cw3 ns vss 3f
cw4 kick vss 2f
cw5 vmid vss 3f
.ends bias
