Comparator decision at +-1 mV, kickback and current

vdd vdd 0 {vdd}
vpd pds 0 0
rpd pds pd 1k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 1k

* STROBE, rising at 50 us of every 100 us cycle
vst strbs 0 pulse(0 {vdd} 50u 5n 5n 49.995u 100u)
rst strbs strb 1k

* INPUTS
* inp stands for the gain stage output in hold (about 0.5 pF, restored through
* about 135 kOhm), inn for the vcm ladder (5 pF behind 2.25 MOhm). The input
* difference alternates +1 mV and -1 mV, set while the strobe is low.
vinp inps 0 pwl(0 {vdd/2+1m} 120u {vdd/2+1m} 120.1u {vdd/2-1m} 220u {vdd/2-1m} 220.1u {vdd/2+1m}
+ 320u {vdd/2+1m} 320.1u {vdd/2-1m})
rinp inps inp 135k
cinp inp 0 0.5p
vinn inns 0 {vdd/2}
rinn inns inn 2.25meg
cinn inn 0 5p

xdut inp inn strb out pd pdb vdd 0 comparator
cout out 0 5f

.control
save v(inp) v(inn) v(out) v(vdd) i(vdd)
tran 1u 500u
meas tran d1 find v(out) at=149u
meas tran d2 find v(out) at=249u
meas tran d3 find v(out) at=349u
meas tran d4 find v(out) at=449u
meas tran vsup find v(vdd) at=1u
let errors = (d1 lt vsup/2) + (d2 gt vsup/2) + (d3 lt vsup/2) + (d4 gt vsup/2)

meas tran inp_rise_min min v(inp) from=150u to=151u
meas tran inp_rise_max max v(inp) from=150u to=151u
meas tran inn_rise_min min v(inn) from=150u to=151u
meas tran inn_rise_max max v(inn) from=150u to=151u
meas tran inp_fall_min min v(inp) from=200u to=202u
meas tran inp_fall_max max v(inp) from=200u to=202u
meas tran inn_fall_min min v(inn) from=200u to=202u
meas tran inn_fall_max max v(inn) from=200u to=202u
meas tran inp_before find v(inp) at=149.9u
meas tran inn_before find v(inn) at=149.9u
let kick_strobe_inp_mv = (inp_rise_max - inp_rise_min) * 1000
let kick_strobe_inn_mv = (inn_rise_max - inn_rise_min) * 1000
let kick_release_inp_mv = (inp_fall_max - inp_fall_min) * 1000
let kick_release_inn_mv = (inn_fall_max - inn_fall_min) * 1000
let diff_at_strobe_mv = (inp_before - inn_before) * 1000
meas tran ivdd avg i(vdd) from=100u to=500u
let comparator_na = -ivdd * 1e9
print errors diff_at_strobe_mv kick_strobe_inp_mv kick_strobe_inn_mv kick_release_inp_mv kick_release_inn_mv comparator_na
.endc
.end
