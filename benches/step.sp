whole macro at scaled clocks without calibration: a step of the sensor capacitance

.param fs=10k flp=10k fhp=400
.param tpd=70u tpdoff=1 calen=0
.param c0=5p dc0=0 tstep=4.02m dstep=200f
vsup vdd 0 {vdd}
.include benches/harness.inc
.include cells/canal.spice
.include benches/macro.inc

.control
save i(vout)
tran 1u 14.22m
wrdata step.txt i(vout)
.endc
.end
