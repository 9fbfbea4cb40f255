Gain stage gain, rest level, hold and current

vdd vdd 0 {vdd}
vdgs vdd_gs 0 {vdd}
vpd pds 0 0
rpd pds pd 1k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 1k

* PHASES
* The run starts in s2. Each cycle n samples in s1 (100n + 50 to 100n + 100 us)
* and updates in the s2 after it.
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

* INPUT
* The charge amplifier output is modelled by a source 0, +50, -50 and +100 mV
* from vcm behind 20 kOhm, stepped in s2 while the stage does not sample it.
* Both are read against vcm, which the switched capacitors kick by about 14 mV
* per 100 mV of input at each phase edge.
bin ins 0 v=v(vcm) + v(step)
vstep step 0 pwl(0 0 220u 0 220.1u 50m 320u 50m 320.1u -50m 420u -50m 420.1u 100m)
rin ins in 20k

xbias ib_ca ib_gs ib_lp ib_hp ib_os vcm pd pdb vdd 0 bias
xdut in out vcm ib_gs s1 s1b s2 s2b pd pdb vdd_gs 0 gain_stage
xcmp out vcm strb cmp pd pdb vdd 0 comparator
clp out 0 250f
xdca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlp ib_lp ib_lp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhp ib_hp ib_hp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdos ib_os ib_os 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(out) v(vcm) v(in) i(vdgs)
tran 5u 620u

* output read at the end of each hold, one cycle after its input was sampled
meas tran o0 find v(out) at=299.8u
meas tran c0 find v(vcm) at=299.8u
meas tran o50 find v(out) at=399.8u
meas tran c50 find v(vcm) at=399.8u
meas tran om50 find v(out) at=499.8u
meas tran cm50 find v(vcm) at=499.8u
meas tran o100early find v(out) at=525u
meas tran c100early find v(vcm) at=525u
meas tran o100a find v(out) at=575u
meas tran c100a find v(vcm) at=575u
meas tran o100 find v(out) at=599.8u
meas tran c100 find v(vcm) at=599.8u
let rest_mv = (o0 - c0) * 1000
let gain_p50 = ((o50 - c50) - (o0 - c0)) / 0.05
let gain_m50 = ((om50 - cm50) - (o0 - c0)) / -0.05
let gain_p100 = ((o100 - c100) - (o0 - c0)) / 0.1
let hold_uv = ((o100 - c100) - (o100a - c100a)) * 1e6
let settle_uv = ((o100a - c100a) - (o100early - c100early)) * 1e6
meas tran igs avg i(vdgs) from=200u to=300u
let gain_stage_ua = -igs * 1e6
print rest_mv gain_p50 gain_m50 gain_p100 hold_uv settle_uv gain_stage_ua
.endc
.end
