whole macro at scaled clocks without calibration: a step of the sensor capacitance

.param fs=10k flp=10k fhp=400
.param tpd=70u tpdoff=1 calen=0
.param c0=5p dc0=0 tstep=4.02m dstep=200f
vsup vdd 0 {vdd}
.include benches/harness.inc
.include cells/canal.spice
.include benches/macro.inc

* ngspice lowers trtol to 1 around XSPICE devices. The steps take its usual 7: they run
* without calibration, so no comparator decides in them, and their held iout reads within
* 0.2 % of the value at trtol 1 in a third of the time. The no-step run (fine=1) keeps 1,
* because the ripple of iout at rest needs every switching edge resolved.
.param fine=0
.csparam fine={fine}
.option xtrtol=7

.control
if fine
  option xtrtol=1
end
save i(vout)
tran 1u 14.22m
wrdata step.txt i(vout)
.endc
.end
