Lowpass step response and corner

.param tlp=100u gap=200n tstep={30.25*tlp} dstep=0.2

* SUPPLY, BIAS AND VCM
vdd vdd 0 {vdd}
vdut vddl 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ibca ibgs iblp ibhp ibos vcm pd pdb vdd 0 bias
rca ibca 0 1
rgs ibgs 0 1
rhp ibhp 0 1
ros ibos 0 1

* PHASES
* l2 is clk_lp high, l1 clk_lp low, each shortened by gap at both ends.
vl2  l2s  0 pulse(0 {vdd} {gap} 5n 5n {tlp/2-2*gap-5n} {tlp})
vl2b l2bs 0 pulse({vdd} 0 {gap} 5n 5n {tlp/2-2*gap-5n} {tlp})
vl1  l1s  0 pulse(0 {vdd} {tlp/2+gap} 5n 5n {tlp/2-2*gap-5n} {tlp})
vl1b l1bs 0 pulse({vdd} 0 {tlp/2+gap} 5n 5n {tlp/2-2*gap-5n} {tlp})
rl2  l2s  l2  1k
rl2b l2bs l2b 1k
rl1  l1s  l1  1k
rl1b l1bs l1b 1k
vrst rsts 0 pwl(0 {vdd} {2*tlp} {vdd} {2*tlp+5n} 0)
vrstb rstbs 0 pwl(0 0 {2*tlp} 0 {2*tlp+5n} {vdd})
rrst rsts rst 1k
rrstb rstbs rstb 1k

* INPUT STEP, HELD BY THE GAIN STAGE
vin ins 0 pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+5n} {vdd/2+dstep})
rin ins in 10k

* DEVICE AND HIGH-PASS LOAD
xdut in out vcm iblp l1 l1b l2 l2b rst rstb pd pdb vddl 0 lowpass
cload out 0 3.5p

.control
save v(out) v(vcm) i(vdut)
tran 50n 5.1m
let tlp = 100u
let tstep = 30.25*tlp
meas tran v0 find v(out) at=29.9e-4
meas tran va find v(out) at=31.9e-4
meas tran vb find v(out) at=39.9e-4
meas tran vc find v(out) at=47.9e-4
let zk = (vc - vb)/(vb - va)
let z = zk^(1/8)
let lowpass_hz = -ln(z)/(2*pi*tlp)
let vinf = va + (vb - va)/(1 - zk)
let dc_gain = (vinf - v0)/0.2
meas tran iavg avg i(vdut) from=10e-4 to=30e-4
let current_ua = -iavg*1e6
print lowpass_hz dc_gain current_ua
.endc
.end
