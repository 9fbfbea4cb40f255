OTA open-loop check
vdd vdd 0 {vdd}
ib vdd ib 100n
vpd pd 0 0
vpdb pdb 0 {vdd}
vcm cm 0 {vdd/2}
* unity feedback through a huge L for DC, AC injected at inp
xo out inp inn ib pd pdb vdd 0 ota
lfb out inn 1e12
cfb inn 0 1
vin inp cm dc 0 ac 1
cl out 0 1p
.control
op
print v(out) v(xo.vbp) v(xo.vbpc) v(xo.vbnc) v(xo.f1) v(xo.tail) v(xo.n1) v(xo.o1)
print i(vdd)
ac dec 20 0.1 1e9
meas ac a0 find vdb(out) at=1
meas ac ugf when vdb(out)=0
meas ac ph find vp(out) when vdb(out)=0
let pm = 180 + ph*180/pi
print pm
.endc
.end
