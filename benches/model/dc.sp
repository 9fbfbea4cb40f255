OTA followers and the output stage loop at their DC operating points

* Node voltages are resolved to well below a microvolt, because the gain comes from the
* follower error, which moves only a few microvolts over the input step.
.option reltol=1e-7 vntol=1e-10 abstol=1e-15

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vrefs vref_src 0 0.6
rref vref_src vref 1k

* BIAS
* The charge amplifier's current goes into a diode like its OTA's bias leg, and every
* other current into the OTA that takes it in the macro.
xbias ib_ca ib_gs ib_lp ib_hp ib_os vcm pd pdb vdd 0 bias
xdca ib_ca ib_ca 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT STEP
vstep step 0 dc 0

* FOLLOWERS
egs gs_in vcm step 0 1
xgs gs_out gs_in gs_out ib_gs pd pdb vdd 0 ota ktail={gs_ktail} ksrc={gs_ksrc} win={gs_win} lin={gs_lin}
elp lp_in vcm step 0 1
xlp lp_out lp_in lp_out ib_lp pd pdb vdd 0 ota ktail={lp_ktail} ksrc={lp_ksrc} win={lp_win} lin={lp_lin}
ehp hp_in vcm step 0 1
xhp hp_out hp_in hp_out ib_hp pd pdb vdd 0 ota ktail={hp_ktail} ksrc={hp_ksrc} win={hp_win} lin={hp_lin}

* OUTPUT STAGE LOOP
* The hold OTA drives the pass device's gate, which rests far from vcm (0.8 V at tt), so it
* is measured in the cell's own loop in the hold phase, and os_a0 includes the gain from the
* gate to n. A source from n to x closes the loop at DC, less os_shift, so that n rests near
* vref/2 while x meets vcm. n then follows vcm - os_shift + step as a follower's output
* follows its input.
vs1 s1 0 {vdd}
vs1b s1b 0 0
vs2 s2 0 0
vs2b s2b 0 {vdd}
vrf rf 0 {vdd}
vrfb rfb 0 0
eos_in os_in vcm step 0 1
xos os_in iout vref vcm ib_os s1 s1b s2 s2b rf rfb pd pdb vdd 0 output_stage_probe
vos_shift shift step dc {-os_shift}
eos xos.x xos.n shift 0 -1
vload iout iout_load 0
xstim iout_load iout_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
dc vstep -5m 5m 5m
wrdata dc.txt v(vcm) v(gs_in) v(gs_out) v(lp_in) v(lp_out) v(hp_in) v(hp_out) v(xos.x) v(xos.n) i(vload)
.endc
.end
