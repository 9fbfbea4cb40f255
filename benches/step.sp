whole macro at scaled clocks without calibration: +200 fF and +400 fF steps of the sensor capacitance

.param fs=10k flp=10k fhp=400
.param tpd=20u tpdoff=1 calen=0
.param c0=5p dc0=0 tstep=4.52m dstep=200f
.include benches/harness.inc

.control
let tstop = tstep + 10.2m
tran 0.25u $&tstop
wrdata step200.txt i(vout)
alterparam dstep=400f
reset
tran 0.25u $&tstop
wrdata step400.txt i(vout)
.endc
.end
