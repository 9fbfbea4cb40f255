Charge amplifier output per fF, settling and current

* SUPPLIES, one per block for the currents
vdd vdd 0 {vdd}
vdca vdd_ca 0 {vdd}
vdgs vdd_gs 0 {vdd}
vdcm vdd_cmp 0 {vdd}

* REFERENCE
* System reference of 1 kOhm with 100 nF of decoupling at the pin
vref vrefs 0 0.6
rref vrefs vref 1k
cref vref 0 100n

* POWER-DOWN RELEASED
vpd pds 0 0
rpd pds pd 1k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 1k

* PHASES
* The run starts in s2. Cycle n transfers in s1 and is read at 100n + 99.8 us.
vs1 s1s 0 pulse(0 {vdd} 50.1u 5n 5n 49.79u 100u)
rs1 s1s s1 1k
vs1b s1bs 0 pulse({vdd} 0 50.1u 5n 5n 49.79u 100u)
rs1b s1bs s1b 1k
vs2 s2s 0 pulse({vdd} 0 49.895u 5n 5n 50.195u 100u)
rs2 s2s s2 1k
vs2b s2bs 0 pulse(0 {vdd} 49.895u 5n 5n 50.195u 100u)
rs2b s2bs s2b 1k
vst strbs 0 pulse(0 {vdd} 50u 5n 5n 49.995u 100u)
rst strbs strb 1k

* CONTROLS: excitation on, trim at code 32, cal low
vexc excs 0 {vdd}
rexc excs exc 1k
vcal cals 0 0
rcal cals cal 1k
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
vt0 tlo 0 0
rt0 tlo t0 1k
rt1 tlo t1 1k
rt2 tlo t2 1k
rt3 tlo t3 1k
rt4 tlo t4 1k

* SENSOR
* 5 pF each side, plus a 400 fF capacitor whose far plate follows plate_p scaled
* by k: 0 in cycles 1 and 2, then 0.25, 1 and -1 (+100, +400 and -400 fF). k changes
* in s2 while plate_p sits at 0 V. A larger k made the run stall at the plate edges.
csp plate_p com 5p
csn plate_n com 5p
cstep com far 400f
bfar farsrc 0 v=v(plate_p)*v(kstep)
rfar farsrc far 100
vk kstep 0 pwl(0 0 320u 0 320.1u 0.25 420u 0.25 420.1u 1 520u 1 520.1u -1)

* BLOCKS
xbias ib_ca ib_gs ib_lp ib_hp ib_os vcm pd pdb vdd 0 bias
xca com plate_p plate_n ca_out vcm vref ib_ca s1 s1b s2 s2b exc cal t0 t1 t2 t3 t4 t5 pd pdb vdd_ca 0 cv_stage
xgs ca_out gs_out vcm ib_gs s1 s1b s2 s2b pd pdb vdd_gs 0 gain_stage
xcmp gs_out vcm strb cmp pd pdb vdd_cmp 0 comparator
* low-pass sampling capacitor
clp gs_out 0 250f
* bias outputs of the other stages into diodes
xdlp ib_lp ib_lp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhp ib_hp ib_hp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdos ib_os ib_os 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(ca_out) v(vcm) i(vdca) i(vdgs) i(vdcm) i(vdd)
tran 10u 600u
meas tran v0a find v(ca_out) at=199.8u
meas tran v0b find v(ca_out) at=299.8u
meas tran v1 find v(ca_out) at=399.8u
meas tran v4early find v(ca_out) at=460u
meas tran v4 find v(ca_out) at=499.8u
meas tran vm4 find v(ca_out) at=599.8u
meas tran vcmv find v(vcm) at=299.8u
let mv_per_ff = (v1 - v0b) * 10
let mv_per_ff_p400 = (v4 - v0b) * 2.5
let mv_per_ff_m400 = (vm4 - v0b) * 2.5
let out_rel_vcm_mv = (v0b - vcmv) * 1000
let repeat_uv = (v0b - v0a) * 1e6
let settle_uv = (v4 - v4early) * 1e6
print mv_per_ff mv_per_ff_p400 mv_per_ff_m400 out_rel_vcm_mv repeat_uv settle_uv
meas tran ica avg i(vdca) from=200u to=400u
meas tran igs avg i(vdgs) from=200u to=400u
meas tran icmp avg i(vdcm) from=200u to=400u
meas tran ibias avg i(vdd) from=200u to=400u
let charge_amp_ua = -ica * 1e6
let gain_stage_ua = -igs * 1e6
let comparator_ua = -icmp * 1e6
let bias_ua = -ibias * 1e6
print charge_amp_ua gain_stage_ua comparator_ua bias_ua
.endc
.end
