whole macro at scaled clocks: wake-up, calibration, then a step of the sensor capacitance

.param fs=10k flp=10k fhp=400
.param tpd=20u tpdoff=1 calen=1
.param c0=5p dc0=0 tstep=4.52m dstep=200f
.include benches/harness.inc

.control
let tstop = tstep + 10.2m
tran 0.25u $&tstop
let supply = -i(vsup)
wrdata chain.txt i(vout) supply v(ready)
.endc
.end
