Charge amplifier output per fF of sensor imbalance

* SUPPLY, BIAS AND COMMON MODE
* ib is the bias cell's ib_ca, four 50 nA units. vcm stands for the bias cell's
* follower with its 5 pF.
vdd vdd 0 {vdd}
ib vdd ib 200n
vcm vcms 0 {vdd/2}
rcm vcms vcm 1k
ccm vcm 0 5p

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

* PLATES AND TRIM LINES
* Each goes between vss and the 0.6 V reference through 1 kOhm, as its driver does:
* plate_p and b5 in s1, plate_n and the zero group in s2. Like the drivers, each
* edge comes after the phase edge that causes it, so plate_n and bz fall after the
* reset has opened. The trim code is 32 and the half unit is idle.
vpp pps 0 pulse(0 0.6 50.13u 5n 5n 49.795u 100u)
rpp pps plate_p 1k
vb5 b5s 0 pulse(0 0.6 50.13u 5n 5n 49.795u 100u)
rb5 b5s b5 1k
vpn pns 0 pulse(0.6 0 49.93u 5n 5n 50.195u 100u)
rpn pns plate_n 1k
vbz bzs 0 pulse(0.6 0 49.93u 5n 5n 50.195u 100u)
rbz bzs bz 1k
vlow lows 0 0
rb0 lows b0 1k
rb1 lows b1 1k
rb2 lows b2 1k
rb3 lows b3 1k
rb4 lows b4 1k
rbh lows bh 1k

* SENSOR
* 5 pF on each side. The 100 fF step capacitor has its far plate driven by plate_p
* times k, and k steps from 0 to 1 in the s2 before cycle 3, while plate_p sits at
* 0 V, so the step adds 100 fF to the plate_p side with no charge.
csp plate_p com 5p
csn plate_n com 5p
cstep com far 100f
bfar farsrc 0 v=v(plate_p)*v(kstep)
rfar farsrc far 100
vk kstep 0 pwl(0 0 320u 0 320.1u 1)

* CORE
xdut com out vcm ib s2 s2b b0 b1 b2 b3 b4 b5 bz bh pd pdb vdd 0 charge_amp

* LOAD
* The gain stage's sampling capacitor (four 11.03 um units) takes the output in s1
* through its transmission gate, with its other plate on vcm.
xnl load s1 out 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpl load s1b out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcl load vcm sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.control
save v(out)
tran 10u 400u
meas tran vbase find v(out) at=299.8u
meas tran vstep find v(out) at=399.8u
* The integrator inverts, so more capacitance on plate_p lowers the output.
let mv_per_ff = (vbase - vstep) * 10
print mv_per_ff
.endc
.end
