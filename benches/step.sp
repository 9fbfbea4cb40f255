whole macro at scaled clocks without calibration: a step of the sensor capacitance

.param fs=10k flp=10k fhp=400
.param tpd=70u tpdoff=1 calen=0
.param c0=5p dc0=0 tstep=4.02m dstep=200f
vsup vdd 0 {vdd}
.include benches/harness.inc
.include cells/canal.spice
.include benches/macro.inc

* ngspice lowers trtol to 1 in a deck with XSPICE devices. The usual 7 halves the run and gives the
* same step gains, read as the mean over the end of s1 (2.393 and 2.395 nA/fF at tt either way).
.option xtrtol=7

.control
save i(vout)
tran 1u 14.22m
wrdata step.txt i(vout)
.endc
.end
