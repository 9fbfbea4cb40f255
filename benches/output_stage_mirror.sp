Output mirror ratio of the output stage, iout over the current through xr

* SUPPLY, BIAS AND REFERENCES
* ib is the bias cell's ib_os, two 50 nA units. The input sits at vcm, so the hold keeps
* n near vref/2 and iout near 1 uA.
vdd vdd 0 {vdd}
ib vdd ib 100n
vcms vcms 0 {vdd/2}
rcm vcms vcm 1k
ccm vcm 0 5p
vins vins 0 {vdd/2}
rin vins in 1k
vrefs vrefs 0 0.6
rref vrefs vref 1k

* DC STATE
* x has no DC path. A switch holds it at n plus a shift, which puts n at 0.3 V, and opens
* at 0.5 us. A 1e12 H inductor in its place lost the loop in the first steps at ff_hot.
vhold hold xdut.n dc {vdd/2-0.3}
shold hold xdut.x release 0 hold_switch
vrelease release 0 pwl(0 1 0.5u 1 0.6u 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e16

* PHASES
* Three cycles of s1 then s2, so that n repeats itself before the readings in the last: s1
* with rf high (from the start in the first cycle, 10 us late in the others), then s2 with
* the mirror's gate held. Power-down follows at 300 us.
vs1 s1s 0 pwl(0 {vdd} 50u {vdd} 50.005u 0 100u 0 100.005u {vdd} 150u {vdd} 150.005u 0
+ 200u 0 200.005u {vdd} 250u {vdd} 250.005u 0)
rs1 s1s s1 1k
vs1b s1bs 0 pwl(0 0 50u 0 50.005u {vdd} 100u {vdd} 100.005u 0 150u 0 150.005u {vdd}
+ 200u {vdd} 200.005u 0 250u 0 250.005u {vdd})
rs1b s1bs s1b 1k
vs2 s2s 0 pwl(0 0 50.1u 0 50.105u {vdd} 99.9u {vdd} 99.905u 0 150.1u 0 150.105u {vdd}
+ 199.9u {vdd} 199.905u 0 250.1u 0 250.105u {vdd} 299.9u {vdd} 299.905u 0)
rs2 s2s s2 1k
vs2b s2bs 0 pwl(0 {vdd} 50.1u {vdd} 50.105u 0 99.9u 0 99.905u {vdd} 150.1u {vdd} 150.105u 0
+ 199.9u 0 199.905u {vdd} 250.1u {vdd} 250.105u 0 299.9u 0 299.905u {vdd})
rs2b s2bs s2b 1k
vrf rfs 0 pwl(0 {vdd} 50u {vdd} 50.005u 0 110u 0 110.005u {vdd} 150u {vdd} 150.005u 0
+ 210u 0 210.005u {vdd} 250u {vdd} 250.005u 0 300u 0 300.005u {vdd})
rrf rfs rf 1k
vrfb rfbs 0 pwl(0 0 50u 0 50.005u {vdd} 110u {vdd} 110.005u 0 150u 0 150.005u {vdd}
+ 210u {vdd} 210.005u 0 250u 0 250.005u {vdd} 300u {vdd} 300.005u 0)
rrfb rfbs rfb 1k
vpd pds 0 pwl(0 0 300u 0 300.005u {vdd})
rpd pds pd 1k
vpdb pdbs 0 pwl(0 {vdd} 300u {vdd} 300.005u 0)
rpdb pdbs pdb 1k

* RESISTOR
* In power-down nothing else drives n, so a known current into n reads xr as simulated.
iprobe 0 xdut.n pwl(0 0 305u 0 305.1u 250n)

* STAGE AND STIMULATOR INPUT
xdut in iout vref vcm ib s1 s1b s2 s2b rf rfb pd pdb vdd 0 output_stage
viout iout stim 0
xstim stim stim 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(viout) v(xdut.n)
tran 0.1u 360u
meas tran iout_s1 avg i(viout) from=245u to=250u
meas tran n_s1 avg v(xdut.n) from=245u to=250u
meas tran iout_s2 avg i(viout) from=295u to=299.5u
meas tran n_s2 avg v(xdut.n) from=295u to=299.5u
meas tran n_probe avg v(xdut.n) from=355u to=360u
let r_ohm = n_probe / 250n
let ratio = iout_s1 * r_ohm / n_s1
print ratio
let ratio = iout_s2 * r_ohm / n_s2
print ratio
let iout_ua = iout_s2 * 1e6
print iout_ua
.endc
.end
