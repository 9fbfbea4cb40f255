Output loop operating points and closed-loop peaking in both hold phases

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

* DEVICE AND STIMULATOR INPUT
xdut in iout vref vcm ibos s1 s1b s2 s2b pd pdb vddo 0 output_stage
vload iout d 0
xload d d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DC PATH AND TEST CURRENT AT THE SUMMING NODE
* Neither phase gives x a DC path, so a huge inductor from n, shifted so that x sits at
* vcm when n is at nset, sets the operating point. Below the crossover the test current
* flows through Cf (500 fF), so f |v(n)| is flat there and its rise near the crossover
* is the closed-loop peaking. The loop gain itself is in the stability bench.
vsh nsh xdut.n dc {vdd/2-nset}
lfb nsh xdut.x 1e12
iinj 0 xdut.x dc 0 ac 1

.control
save v(xdut.n) i(vload)

* S2, IOUT LOW
alterparam sample=0
alterparam nset=0.03
reset
op
let iout_s2_low_ua = i(vload)*1e6
print iout_s2_low_ua
ac dec 40 10 100meg
let z = mag(v(xdut.n))*frequency
meas ac z_flat_s2_low find z at=100
meas ac z_peak_s2_low max z
let peak_s2_low_db = 20*log10(z_peak_s2_low/z_flat_s2_low)
print peak_s2_low_db

* S2, IOUT REST
alterparam sample=0
alterparam nset=0.3
reset
op
let iout_s2_rest_ua = i(vload)*1e6
print iout_s2_rest_ua
ac dec 40 10 100meg
let z = mag(v(xdut.n))*frequency
meas ac z_flat_s2_rest find z at=100
meas ac z_peak_s2_rest max z
let peak_s2_rest_db = 20*log10(z_peak_s2_rest/z_flat_s2_rest)
print peak_s2_rest_db

* S2, IOUT HIGH
alterparam sample=0
alterparam nset=0.6
reset
op
let iout_s2_high_ua = i(vload)*1e6
print iout_s2_high_ua
ac dec 40 10 100meg
let z = mag(v(xdut.n))*frequency
meas ac z_flat_s2_high find z at=100
meas ac z_peak_s2_high max z
let peak_s2_high_db = 20*log10(z_peak_s2_high/z_flat_s2_high)
print peak_s2_high_db

* S1, IOUT LOW
alterparam sample=1
alterparam nset=0.03
reset
op
let iout_s1_low_ua = i(vload)*1e6
print iout_s1_low_ua
ac dec 40 10 100meg
let z = mag(v(xdut.n))*frequency
meas ac z_flat_s1_low find z at=100
meas ac z_peak_s1_low max z
let peak_s1_low_db = 20*log10(z_peak_s1_low/z_flat_s1_low)
print peak_s1_low_db

* S1, IOUT REST
alterparam sample=1
alterparam nset=0.3
reset
op
let iout_s1_rest_ua = i(vload)*1e6
print iout_s1_rest_ua
ac dec 40 10 100meg
let z = mag(v(xdut.n))*frequency
meas ac z_flat_s1_rest find z at=100
meas ac z_peak_s1_rest max z
let peak_s1_rest_db = 20*log10(z_peak_s1_rest/z_flat_s1_rest)
print peak_s1_rest_db

* S1, IOUT HIGH
alterparam sample=1
alterparam nset=0.6
reset
op
let iout_s1_high_ua = i(vload)*1e6
print iout_s1_high_ua
ac dec 40 10 100meg
let z = mag(v(xdut.n))*frequency
meas ac z_flat_s1_high find z at=100
meas ac z_peak_s1_high max z
let peak_s1_high_db = 20*log10(z_peak_s1_high/z_flat_s1_high)
print peak_s1_high_db
.endc
.end
