* LINEAR STAND-INS FOR THE KIT'S DEVICES
* A transconductance of 1 mS per um of width and nothing else, so that the loop has a known gain.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
gds d s g s {1e-3*w}
.ends sky130_fd_pr__nfet_01v8

* AMPLIFIER AS EXTRACTION WRITES IT
* A differential pair into 1 MOhm and 159 pF (1 kHz), then an inverting stage into 100 Ohm and
* 1.59 nF (1 MHz): 60 dB, non-inverting from ref. The inverting input is drawn as two fingers,
* and the feedback returns to it through 1 pF, with 1 pF from there to vss.
.subckt flat_amp out ref vss
X0 xamp_d1 ref xamp_tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 xamp_d2 fb xamp_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 xamp_d2 fb xamp_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 out xamp_d1 vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
R0 xamp_tail vss 1e9
R1 xamp_d1 vss 1e6
R2 xamp_d2 vss 1e3
R3 out vss 100
C0 xamp_d1 vss 159.155p
C1 out vss 1.59155n
C2 out fb 1p
C3 fb vss 1p
.ends flat_amp
