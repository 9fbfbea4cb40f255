* Reference, clocks, pins and sensor around the canal macro, fed from node vdd. The deck sets
* fs, flp, fhp, tpd, tpdoff, calen, c0, dc0, tstep and dstep.
* pd is high from time zero until tpd, as at power-up.

* REFERENCE
* vref comes from the system's reference buffer, taken here as 2 kOhm with 20 pF of decoupling.
vrefsrc vref_src 0 0.6
rref vref_src vref 2k
cref vref 0 20p

* CLOCKS AND CONTROL PINS
* clk_s and clk_lp rise together. Every pin is driven through 1 kOhm with 5 ns edges.
vclks clks_src 0 pulse(0 {vdd} {0.5/fs} 5n 5n {0.5/fs-5n} {1/fs})
rclks clks_src clk_s 1k
vclklp clklp_src 0 pulse(0 {vdd} {0.5/fs} 5n 5n {0.5/flp-5n} {1/flp})
rclklp clklp_src clk_lp 1k
vclkhp clkhp_src 0 pulse(0 {vdd} {0.37/fhp} 5n 5n {0.5/fhp-5n} {1/fhp})
rclkhp clkhp_src clk_hp 1k
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+5n} 0 {tpdoff} 0 {tpdoff+5n} {vdd})
rpd pd_src pd 1k
vcalen calen_src 0 {calen*vdd}
rcalen calen_src cal_en 1k

* SENSOR
* The plates see C0 +- dC0/2, and a step dstep is added while the plates are static: each step
* capacitor's far plate follows its own plate scaled by kstep, which rises in an s2.
cplp plate_p com {c0+dc0/2}
cpln plate_n com {c0-dc0/2}
estep_p far_p 0 vol='v(plate_p)*v(kstep)'
cstep_p far_p com {abs(dstep)/2}
estep_n far_n 0 vol='-v(plate_n)*v(kstep)'
cstep_n far_n com {abs(dstep)/2}
vkstep kstep 0 pwl(0 0 {tstep} 0 {tstep+1u} {sgn(dstep)})
