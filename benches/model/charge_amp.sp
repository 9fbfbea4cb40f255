C-to-V gain, offset and trim steps of the charge amplifier with its drivers and load

* KLU stalls on the charge amplifier with its trim array, as in the trim bench.
.option sparse

.include cells/canal.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefs vref_src 0 0.6
rref vref_src vref 1k
cref vref 0 100n

* POWER-DOWN RELEASED
vpd pds 0 0
rpd pds pd 1k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 1k

* PHASES
* clk_s rises at 50 us of every 100 us cycle and s1 follows 100 ns later, so cycle n
* transfers in s1 and is read from 100n + 79.8 to 100n + 99.8 us. Every other source
* changes in an s2.
vs1 s1s 0 pulse(0 {vdd} 50.1u 5n 5n 49.79u 100u)
rs1 s1s s1 1k
vs1b s1bs 0 pulse({vdd} 0 50.1u 5n 5n 49.79u 100u)
rs1b s1bs s1b 1k
vs2 s2s 0 pulse({vdd} 0 49.895u 5n 5n 50.195u 100u)
rs2 s2s s2 1k
vs2b s2bs 0 pulse(0 {vdd} 49.895u 5n 5n 50.195u 100u)
rs2b s2bs s2b 1k
vst strbs 0 0
rst strbs strb 1k

* SCHEDULE
* cycles 0 and 1: excitation on, code 32, dC = 0 (cycle 0 discarded)
* cycles 2 and 3: dC = -100 fF and +100 fF
* cycles 4 and 5: plates static, code 32 (cycle 4 discarded)
* cycles 6, 7 and 8: code 0, code 63, code 32 with the half unit driven
vexc excs 0 pwl(0 {vdd} 410.02u {vdd} 410.025u 0)
rexc excs exc 1k
vcal cals 0 pwl(0 0 810.02u 0 810.025u {vdd})
rcal cals cal 1k
vtlo tlos 0 pwl(0 0 710.02u 0 710.025u {vdd} 810.02u {vdd} 810.025u 0)
rt0 tlos t0 1k
rt1 tlos t1 1k
rt2 tlos t2 1k
rt3 tlos t3 1k
rt4 tlos t4 1k
vt5 t5s 0 pwl(0 {vdd} 610.02u {vdd} 610.025u 0 710.02u 0 710.025u {vdd})
rt5 t5s t5 1k

* SENSOR
* 5 pF on each plate. Two 50 fF capacitors have their far plates driven by their own plate
* times -k and k, so k = -1 and +1 give dC = -100 fF and +100 fF with plate_p carrying
* C0 + dC/2. k changes in an s2, while the amplifier is in reset.
csp plate_p com 5p
csn plate_n com 5p
estep_p far_p 0 vol='v(plate_p)*v(k)'
cstep_p far_p com 50f
estep_n far_n 0 vol='-v(plate_n)*v(k)'
cstep_n far_n com 50f
vk k 0 pwl(0 0 210.02u 0 210.1u -1 310.02u -1 310.1u 1 410.02u 1 410.1u 0)

* BLOCK UNDER TEST AND ITS LOAD
xbias ib_ca ib_gs ib_lp ib_hp ib_os vcm pd pdb vdd 0 bias
xca com plate_p plate_n ca_out vcm vref ib_ca s1 s1b s2 s2b exc cal t0 t1 t2 t3 t4 t5 pd pdb vdd 0 cv_stage
xgs ca_out gs_out vcm ib_gs s1 s1b s2 s2b pd pdb vdd 0 gain_stage
xcmp gs_out vcm strb cmp pd pdb vdd 0 comparator
clp gs_out 0 250f
xdlp ib_lp ib_lp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdhp ib_hp ib_hp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdos ib_os ib_os 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(ca_out) v(vcm)
* The held output rings by about 0.3 mV from one trapezoidal step to the next, so the
* steps are kept to 1 us and the reading is an average over the end of s1.
tran 10u 900u 0 1u
wrdata charge_amp.txt v(ca_out) v(vcm)
.endc
.end
