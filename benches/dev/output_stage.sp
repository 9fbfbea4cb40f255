Output stage transfer with the sensor clock running

.param ts=100u gap=200n

* SUPPLY, BIAS AND VCM
vdd vdd 0 {vdd}
vdut vddo 0 {vdd}
vdut2 vddc 0 {vdd}
vpd pds 0 pwl(0 0 6m 0 6.000005m {vdd})
vpdb pdbs 0 pwl(0 {vdd} 6m {vdd} 6.000005m 0)
rpd pds pd 1k
rpdb pdbs pdb 1k
xbias ibca ibgs iblp ibhp ibos vcm pd pdb vdd 0 bias
rca ibca 0 1
rgs ibgs 0 1
rhp ibhp 0 1
rlp iblp 0 1

* SENSOR PHASES
vs1  s1s  0 pulse(0 {vdd} {gap} 5n 5n {ts/2-2*gap-5n} {ts})
vs1b s1bs 0 pulse({vdd} 0 {gap} 5n 5n {ts/2-2*gap-5n} {ts})
vs2  s2s  0 pulse({vdd} 0 0 5n 5n {ts/2+gap-5n} {ts})
vs2b s2bs 0 pulse(0 {vdd} 0 5n 5n {ts/2+gap-5n} {ts})
rs1  s1s  s1  1k
rs1b s1bs s1b 1k
rs2  s2s  s2  1k
rs2b s2bs s2b 1k
vref vrefs 0 0.6
rref vrefs vref 1k
cref vref 0 100p

* INPUT LEVELS FROM THE HIGH-PASS, EACH HELD FOR TEN SENSOR CYCLES
vin ins 0 pwl(0 {vdd/2}
+ 1m {vdd/2} 1.000005m {vdd/2-0.3}
+ 2m {vdd/2-0.3} 2.000005m {vdd/2-0.15}
+ 3m {vdd/2-0.15} 3.000005m {vdd/2}
+ 4m {vdd/2} 4.000005m {vdd/2+0.15}
+ 5m {vdd/2+0.15} 5.000005m {vdd/2+0.3})
rin ins in 10k

* STIMULATOR INPUT
xdut in iout vref vcm ibos s1 s1b s2 s2b pd pdb vddo 0 output_stage
vload iout d 0
xload d d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMPLIANCE, IOUT HELD AT VDD - 0.5 V
* A bias of its own keeps this copy's switched charge off the first one's vcm.
xbias2 nc1 nc2 nc3 nc4 ibcomp vcm2 pd pdb vdd 0 bias
rnc1 nc1 0 1
rnc2 nc2 0 1
rnc3 nc3 0 1
rnc4 nc4 0 1
xcomp in icomp vref vcm2 ibcomp s1 s1b s2 s2b pd pdb vddc 0 output_stage
vcomp icomp 0 {vdd-0.5}

.control
save i(vload) i(vcomp) i(vdut) v(xdut.n) v(vcm)
tran 100n 6.5m 0 1u
meas tran i_m300 avg i(vload) from=1.85m to=1.95m
meas tran i_m150 avg i(vload) from=2.85m to=2.95m
meas tran i_0 avg i(vload) from=3.85m to=3.95m
meas tran i_p150 avg i(vload) from=4.85m to=4.95m
meas tran i_p300 avg i(vload) from=5.85m to=5.95m
meas tran c_p300 avg i(vcomp) from=5.85m to=5.95m
meas tran n_0 avg v(xdut.n) from=3.85m to=3.95m
meas tran idd_0 avg i(vdut) from=3.85m to=3.95m
meas tran i_pd avg i(vload) from=6.3m to=6.5m
meas tran idd_pd avg i(vdut) from=6.3m to=6.5m
let rest_ua = i_0*1e6
let zero_ua = i_m300*1e6
let full_ua = i_p300*1e6
let gain_na_per_mv = (i_p150 - i_m150)/0.3*1e6
let gain_na_per_ff = gain_na_per_mv*0.75
let compliance_pct = 100*(c_p300/i_p300 - 1)
let rest_n_mv = n_0*1e3
let current_ua = (-idd_0 - i_0)*1e6
let pd_iout_na = i_pd*1e9
let pd_current_na = -idd_pd*1e9
print rest_ua zero_ua full_ua gain_na_per_mv gain_na_per_ff compliance_pct rest_n_mv current_ua pd_iout_na pd_current_na
.endc
.end
