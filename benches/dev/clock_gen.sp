clock_gen with the cosimulated control, wake-up and SAR
.include cells/control.spice

* SUPPLY AND PINS
vdd vdd 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 50u {vdd} 50.005u 0)
rpd pd_src pd 1k
vcal cal_src 0 {vdd}
rcal cal_src cal_en 1k
vclks clks_src 0 pulse(0 {vdd} 0 5n 5n 49.995u 100u)
rclks clks_src clk_s 1k
vclklp clklp_src 0 pulse(0 {vdd} 0 5n 5n 49.995u 100u)
rclklp clklp_src clk_lp 1k
vclkhp clkhp_src 0 pulse(0 {vdd} 400u 5n 5n 1.249995m 2.5m)
rclkhp clkhp_src clk_hp 1k

* Comparator stand-in. The logic takes cmp at each strobe, about 0.6 us after a clk_s
* rising edge, and uses it at the edge after. The pattern reads 0 1 0 0 1 0 for the
* decisions taken at 600 us to 1.6 ms, which with KEEP = 1 must give trim = 18 (0b010010).
vcmp cmp_src 0 pwl(0 0 650u 0 650.005u {vdd} 750u {vdd} 750.005u 0
+ 1250u 0 1250.005u {vdd} 1350u {vdd} 1350.005u 0)
rcmp cmp_src cmp 10k

* DEVICE UNDER TEST
xclk clk_s clk_lp clk_hp pd cal_en ready
+ s1 s1b s2 s2b rf rfb l1 l1b l2 l2b hc hcb hd hdb strb rl rlb rh rhb
+ exc cal t0 t1 t2 t3 t4 t5 pdi pdib
+ ctl_clk ctl_rst ctl_cal_en ctl_clk_hp cmp
+ d_ready d_exc d_cal d_rst_lp d_rst_hp d_cr d_t0 d_t1 d_t2 d_t3 d_t4 d_t5
+ vdd 0 clock_gen
xctl ctl_clk ctl_rst ctl_cal_en ctl_clk_hp cmp strb d_ready d_exc d_cal d_rst_lp d_rst_hp d_cr
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 control

* LOADS
cs1 s1 0 0.5p
cs1b s1b 0 0.5p
cs2 s2 0 0.5p
cs2b s2b 0 0.5p
cl1 l1 0 0.5p
cl1b l1b 0 0.5p
cl2 l2 0 0.5p
cl2b l2b 0 0.5p
chc hc 0 0.5p
chcb hcb 0 0.5p
chd hd 0 0.5p
chdb hdb 0 0.5p
cstrb strb 0 0.5p
crl rl 0 0.5p
crlb rlb 0 0.5p
crh rh 0 0.5p
crhb rhb 0 0.5p
cexc exc 0 0.5p
ccal cal 0 0.5p
ct0 t0 0 0.5p
ct1 t1 0 0.5p
ct2 t2 0 0.5p
ct3 t3 0 0.5p
ct4 t4 0 0.5p
ct5 t5 0 0.5p
cpdi pdi 0 2p
cpdib pdib 0 2p
cready ready 0 1p

.control
save v(vdd) v(s1) v(s1b) v(s2) v(s2b) v(l1) v(l1b) v(l2) v(l2b) v(hd) v(hdb) v(hc) v(hcb)
+ v(ready) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(strb) v(clk_s) i(vdd)
tran 100n 11m
let vsup = v(vdd)[0]
let vlow = 0.25 * vsup
let vmid = 0.5 * vsup
let vhigh = 0.75 * vsup
let v10 = 0.1 * vsup
let v90 = 0.9 * vsup

* NON-OVERLAP
* A gap runs from the closing phase leaving its rail by a quarter of vdd to the
* opening phase arriving within a quarter, on the true and complement nets.
meas tran g1 trig v(s1) val=$&vlow fall=1 td=3.0m targ v(s2) val=$&vlow rise=1 td=3.0m
meas tran g2 trig v(s2) val=$&vlow fall=1 td=3.0m targ v(s1) val=$&vlow rise=1 td=3.0m
meas tran g3 trig v(s1b) val=$&vhigh rise=1 td=3.0m targ v(s2b) val=$&vhigh fall=1 td=3.0m
meas tran g4 trig v(s2b) val=$&vhigh rise=1 td=3.0m targ v(s1b) val=$&vhigh fall=1 td=3.0m
meas tran g5 trig v(l2) val=$&vlow fall=1 td=3.0m targ v(l1) val=$&vlow rise=1 td=3.0m
meas tran g6 trig v(l1) val=$&vlow fall=1 td=3.0m targ v(l2) val=$&vlow rise=1 td=3.0m
meas tran g7 trig v(l2b) val=$&vhigh rise=1 td=3.0m targ v(l1b) val=$&vhigh fall=1 td=3.0m
meas tran g8 trig v(l1b) val=$&vhigh rise=1 td=3.0m targ v(l2b) val=$&vhigh fall=1 td=3.0m
meas tran g9 trig v(hc) val=$&vlow fall=1 td=8.5m targ v(hd) val=$&vlow rise=1 td=8.5m
meas tran g10 trig v(hd) val=$&vlow fall=1 td=8.5m targ v(hc) val=$&vlow rise=1 td=8.5m
meas tran g11 trig v(hcb) val=$&vhigh rise=1 td=8.5m targ v(hdb) val=$&vhigh fall=1 td=8.5m
meas tran g12 trig v(hdb) val=$&vhigh rise=1 td=8.5m targ v(hcb) val=$&vhigh fall=1 td=8.5m
let gap_s = min(min(g1, g2), min(g3, g4)) * 1e9
let gap_l = min(min(g5, g6), min(g7, g8)) * 1e9
let gap_h = min(min(g9, g10), min(g11, g12)) * 1e9
meas tran s1_rise trig v(s1) val=$&v10 rise=1 td=3m targ v(s1) val=$&v90 rise=1 td=3m

* STROBE
meas tran strb_rise when v(strb)=$&vmid rise=2
meas tran strb_fall when v(strb)=$&vmid fall=2
meas tran clk_rise when v(clk_s)=$&vmid rise=1 td=400u
let strobe_ns = (strb_fall - strb_rise) * 1e9
let strobe_delay_us = (strb_rise - clk_rise) * 1e6
print strobe_ns strobe_delay_us

* WAKE-UP AND SAR
meas tran ready_at when v(ready)=$&vmid rise=1
let ready_ms = (ready_at - 50u) * 1e3
let bits = (v(t5) gt vhigh)*32 + (v(t4) gt vhigh)*16 + (v(t3) gt vhigh)*8 + (v(t2) gt vhigh)*4 + (v(t1) gt vhigh)*2 + (v(t0) gt vhigh)
let trim_code = bits[length(bits) - 1]

* HIGH-PASS TICKS
let above = v(hd) gt vmid
let n = length(above)
let rises = above[1, n - 1] - above[0, n - 2]
let cr_pulses = mean(rises gt 0.5) * (n - 1)

* SUPPLY
meas tran idd_avg avg i(vdd) from=2m to=4m
let supply_ua = -idd_avg * 1e6

print gap_s gap_l gap_h
let s1_rise_ns = s1_rise * 1e9
print s1_rise_ns ready_ms trim_code cr_pulses supply_ua
.endc
.end
