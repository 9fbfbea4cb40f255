Highpass gain and bleed rate

.param thp=2.5m ts=100u gap=200n dstep=0.2

* SUPPLY, BIAS AND VCM
vdd vdd 0 {vdd}
vdut vddh 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ibca ibgs iblp ibhp ibos vcm pd pdb vdd 0 bias
rca ibca 0 1
rgs ibgs 0 1
ros ibos 0 1

* PHASES
* hd is one s2 (second half of a 100 us sensor cycle) every 2.5 ms, hc its complement.
vhd  hds  0 pulse(0 {vdd} {thp-ts/2+gap} 5n 5n {ts/2-2*gap-5n} {thp})
vhdb hdbs 0 pulse({vdd} 0 {thp-ts/2+gap} 5n 5n {ts/2-2*gap-5n} {thp})
vhc  hcs  0 pulse({vdd} 0 {thp-ts/2} 5n 5n {ts/2-5n} {thp})
vhcb hcbs 0 pulse(0 {vdd} {thp-ts/2} 5n 5n {ts/2-5n} {thp})
rhd  hds  hd  1k
rhdb hdbs hdb 1k
rhc  hcs  hc  1k
rhcb hcbs hcb 1k
vrst rsts 0 pwl(0 {vdd} 500u {vdd} 500.005u 0)
vrstb rstbs 0 pwl(0 0 500u 0 500.005u {vdd})
rrst rsts rst 1k
rrstb rstbs rstb 1k

* INPUT STEP FROM THE LOW-PASS
vin ins 0 pwl(0 {vdd/2} 1m {vdd/2} 1.000005m {vdd/2+dstep})
rin ins in 10k

* DEVICE AND HOLD SAMPLING LOAD
xdut in out vcm ibhp hc hcb hd hdb rst rstb pd pdb vddh 0 highpass
cload out 0 0.75p

* LEAKAGE INTO THE SUMMING NODE
* A second copy, static with Cr connected, has x and out held at vcm so that the
* source on x carries the net junction current of every device on that node.
vlin lin 0 {vdd/2}
xleak lin lout vcm iblp vdd 0 0 vdd 0 vdd pd pdb vdd 0 highpass
vlout lout 0 {vdd/2}
vlx xleak.x 0 {vdd/2}

.control
save v(out) i(vdut) i(vlx)
tran 200n 62.6m 0 1u
meas tran vpre find v(out) at=0.95m
meas tran va find v(out) at=1.05m
meas tran vb find v(out) at=2.4m
meas tran vc find v(out) at=62.4m
let gain = (vpre - va)/0.2
let z = ((vc - vpre)/(vb - vpre))^(1/24)
let highpass_hz = -ln(z)*400/(2*pi)
meas tran iavg avg i(vdut) from=0.6m to=2.4m
let current_ua = -iavg*1e6
print gain highpass_hz current_ua

* Offset = -I/(Cr f) at the real 40 Hz clk_hp, Cr = 25.2 fF. iout moves
* 3.33 nA per mV of high-pass output, and 0.75 mV is 1 fF.
option gmin=1e-21
option temp=37
op
let leak_37c_fa = i(vlx)*1e15
let offset_37c_mv = -i(vlx)/(25.2e-15*40)*1e3
let iout_error_37c_na = offset_37c_mv*3.333
let iout_error_37c_ff = offset_37c_mv/0.75
print leak_37c_fa offset_37c_mv iout_error_37c_na iout_error_37c_ff

option temp=70
op
let leak_70c_fa = i(vlx)*1e15
let offset_70c_mv = -i(vlx)/(25.2e-15*40)*1e3
let iout_error_70c_na = offset_70c_mv*3.333
let iout_error_70c_ff = offset_70c_mv/0.75
print leak_70c_fa offset_70c_mv iout_error_70c_na iout_error_70c_ff
.endc
.end
