whole macro at scaled clocks: wake-up, calibration, then a step of the sensor capacitance

.param fs=10k flp=10k fhp=400
.param tpd=70u tpdoff=1 calen=1
.param c0=5p dc0=0 tstep=6.52m dstep=200f
vsup vdd 0 {vdd}
.include benches/harness.inc
.include cells/canal.spice
.include benches/macro.inc

.control
save i(vout) i(vsup) v(ready)
tran 1u 16.72m
let supply = -i(vsup)
wrdata chain.txt i(vout) supply v(ready)
.endc
.end
