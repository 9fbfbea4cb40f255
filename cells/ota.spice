* Folded-cascode OTA, NMOS input pair, PMOS folding sources, single-ended output

.subckt ota out inp inn ib pd pdb vdd vss
+ win=4 lin=1 ktail=4 ksrc=4 wmir=1 lmir=4 wpcas=2 wncas=1

* BIAS LEGS
* Ratios are taken by finger count on equal unit devices, because narrow-width
* effects move the threshold by 100 mV between 0.5 and 2 um widths.
xmb   ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp  vbp ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode gates from long diodes, so that each source keeps about 150 mV of Vds
xmbc  vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdc  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnc  vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two stacked L = 20 devices, because W = 0.42 at L = 20 has no usable model at ss and 0 C
xmdn  vbnc vbnc vbnx vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn2 vbnx vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR AND TAIL
xmt   tail ib vss vss sky130_fd_pr__nfet_01v8 w={ktail} l=2 nf={ktail} ad={ktail*0.29} as={ktail*0.29} pd={2*ktail+0.58} ps={2*ktail+0.58}
xm1   f1 inp tail vss sky130_fd_pr__nfet_01v8 w={win} l={lin} nf=1 ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58}
xm2   f2 inn tail vss sky130_fd_pr__nfet_01v8 w={win} l={lin} nf=1 ad={win*0.29} as={win*0.29} pd={2*win+0.58} ps={2*win+0.58}

* FOLDING SOURCES AND CASCODES
xm3   f1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ksrc} l=4 nf={ksrc} ad={ksrc*0.29} as={ksrc*0.29} pd={2*ksrc+0.58} ps={2*ksrc+0.58}
xm4   f2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w={ksrc} l=4 nf={ksrc} ad={ksrc*0.29} as={ksrc*0.29} pd={2*ksrc+0.58} ps={2*ksrc+0.58}
xm5   o1 vbpc f1 vdd sky130_fd_pr__pfet_01v8 w={wpcas} l=1 nf=1 ad={wpcas*0.29} as={wpcas*0.29} pd={2*wpcas+0.58} ps={2*wpcas+0.58}
xm6   out vbpc f2 vdd sky130_fd_pr__pfet_01v8 w={wpcas} l=1 nf=1 ad={wpcas*0.29} as={wpcas*0.29} pd={2*wpcas+0.58} ps={2*wpcas+0.58}

* WIDE-SWING NMOS MIRROR
xm7   o1 vbnc n1 vss sky130_fd_pr__nfet_01v8 w={wncas} l=1 nf=1 ad={wncas*0.29} as={wncas*0.29} pd={2*wncas+0.58} ps={2*wncas+0.58}
xm8   out vbnc n2 vss sky130_fd_pr__nfet_01v8 w={wncas} l=1 nf=1 ad={wncas*0.29} as={wncas*0.29} pd={2*wncas+0.58} ps={2*wncas+0.58}
xm9   n1 o1 vss vss sky130_fd_pr__nfet_01v8 w={wmir} l={lmir} nf=1 ad={wmir*0.29} as={wmir*0.29} pd={2*wmir+0.58} ps={2*wmir+0.58}
xm10  n2 o1 vss vss sky130_fd_pr__nfet_01v8 w={wmir} l={lmir} nf=1 ad={wmir*0.29} as={wmir*0.29} pd={2*wmir+0.58} ps={2*wmir+0.58}

* POWER-DOWN
xmq1  ib pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmq2  vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmq3  vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmq4  vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOAD
cw1 f1 vss 3f
cw2 f2 vss 3f
cw3 o1 vss 3f
cw4 tail vss 2f
cw5 out vss 5f
.ends ota
