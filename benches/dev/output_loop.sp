Output loop gain in both hold phases

.param nset=0.3 sample=0

* SUPPLY, BIAS AND VCM
vdd vdd 0 {vdd}
vdut vddo 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ibca ibgs iblp ibhp ibos vcm pd pdb vdd 0 bias
rca ibca 0 1
rgs ibgs 0 1
rlp iblp 0 1
rhp ibhp 0 1

* HOLD PHASE, STATIC (S2 UNLESS SAMPLE = 1)
vs1 s1 0 {vdd*sample}
vs1b s1b 0 {vdd*(1-sample)}
vs2 s2 0 {vdd*(1-sample)}
vs2b s2b 0 {vdd*sample}
vref vrefs 0 0.6
rref vrefs vref 1k
vin ins 0 {vdd/2}
rin ins in 10k

* LOOP BROKEN AT THE NON-INVERTING INPUT
* The loop is closed at DC through a huge inductor from n, shifted so that x sits at
* vcm when n is at nset. The library provides output_stage_core through its parent
* cell, so one parent instance is parked, powered down, beside it.
xdut in iout vref vcm ibos s1 s1b s2 s2b pd pdb vddo 0 xa xg output_stage_core
vbrk xg xa dc 0 ac 1
vsh nsh xdut.n dc {vdd/2-nset}
lfb nsh xa 1e12
vload iout d 0
xload d d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpark in 0 vref vcm 0 s1 s1b s2 s2b vdd 0 vddo 0 output_stage

.control
save v(xa) v(xg) i(vload)
* IOUT LOW
alterparam nset=0.03
reset
op
let iout_low_ua = i(vload)*1e6
print iout_low_ua
ac dec 40 10 100meg
let t = -v(xa)/v(xg)
let m = mag(t)
let pm = 180 + ph(t)*180/pi
meas ac crossover_low_hz when m=1 fall=last
meas ac pm_low_deg find pm when m=1 fall=last

* IOUT REST
alterparam nset=0.3
reset
op
let iout_rest_ua = i(vload)*1e6
print iout_rest_ua
ac dec 40 10 100meg
let t = -v(xa)/v(xg)
let m = mag(t)
let pm = 180 + ph(t)*180/pi
meas ac crossover_rest_hz when m=1 fall=last
meas ac pm_rest_deg find pm when m=1 fall=last

* IOUT HIGH
alterparam nset=0.6
reset
op
let iout_high_ua = i(vload)*1e6
print iout_high_ua
ac dec 40 10 100meg
let t = -v(xa)/v(xg)
let m = mag(t)
let pm = 180 + ph(t)*180/pi
meas ac crossover_high_hz when m=1 fall=last
meas ac pm_high_deg find pm when m=1 fall=last

* SAMPLE PHASE, IOUT LOW
alterparam sample=1
alterparam nset=0.03
reset
op
ac dec 40 10 100meg
let t = -v(xa)/v(xg)
let m = mag(t)
let pm = 180 + ph(t)*180/pi
meas ac crossover_s1_low_hz when m=1 fall=last
meas ac pm_s1_low_deg find pm when m=1 fall=last

* SAMPLE PHASE, IOUT REST
alterparam sample=1
alterparam nset=0.3
reset
op
ac dec 40 10 100meg
let t = -v(xa)/v(xg)
let m = mag(t)
let pm = 180 + ph(t)*180/pi
meas ac crossover_s1_rest_hz when m=1 fall=last
meas ac pm_s1_rest_deg find pm when m=1 fall=last

* SAMPLE PHASE, IOUT HIGH
alterparam sample=1
alterparam nset=0.6
reset
op
ac dec 40 10 100meg
let t = -v(xa)/v(xg)
let m = mag(t)
let pm = 180 + ph(t)*180/pi
meas ac crossover_s1_high_hz when m=1 fall=last
meas ac pm_s1_high_deg find pm when m=1 fall=last
.endc
.end
