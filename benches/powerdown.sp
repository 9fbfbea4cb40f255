whole macro woken, then powered down with every clock running

.param fs=10k flp=10k fhp=400
.param tpd=70u tpdoff=1.02m calen=1
.param c0=5p dc0=0 tstep=1 dstep=0
vsup vdd 0 {vdd}
.include benches/harness.inc
.include cells/canal.spice
.include benches/macro.inc

.control
save i(vsup)
tran 1u 1.82m
let supply = -i(vsup)
meas tran awake_avg avg supply from=0.8m to=1m
let awake = awake_avg * 1e6
echo "awake_ua = $&awake"
meas tran asleep_avg avg supply from=1.32m to=1.82m
let asleep_na = asleep_avg * 1e9
echo "supply_na = $&asleep_na"
.endc
.end
