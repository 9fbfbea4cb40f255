clock_gen power-on reset, slow supply ramp then a fast supply step
.include cells/control.spice

* SUPPLY
* 1 ms ramp with pd held low, a 200 us outage from 2.6 ms, then a 1 us step.
vdd vdd 0 pwl(0 0 1m {vdd} 2.6m {vdd} 2.61m 0 2.81m 0 2.811m {vdd})

* PINS
vpd pd 0 0
vcal cal_src 0 {vdd}
rcal cal_src cal_en 1k
vclks clks_src 0 pulse(0 {vdd} 0 5n 5n 49.995u 100u)
rclks clks_src clk_s 1k
vclklp clklp_src 0 pulse(0 {vdd} 0 5n 5n 49.995u 100u)
rclklp clklp_src clk_lp 1k
vclkhp clkhp_src 0 pulse(0 {vdd} 400u 5n 5n 1.249995m 2.5m)
rclkhp clkhp_src clk_hp 1k
vcmp cmp_src 0 0
rcmp cmp_src cmp 10k

* DEVICE UNDER TEST
xclk clk_s clk_lp clk_hp pd cal_en ready
+ s1 s1b s2 s2b rf rfb l1 l1b l2 l2b hc hcb hd hdb strb rl rlb rh rhb
+ exc cal t0 t1 t2 t3 t4 t5 pdi pdib
+ ctl_clk ctl_rst ctl_cal_en ctl_clk_hp cmp
+ d_ready d_exc d_cal d_rst_lp d_rst_hp d_cr d_t0 d_t1 d_t2 d_t3 d_t4 d_t5
+ vdd 0 clock_gen
xctl ctl_clk ctl_rst ctl_cal_en ctl_clk_hp cmp d_ready d_exc d_cal d_rst_lp d_rst_hp d_cr
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 control

* LOADS
cs1 s1 0 0.5p
cs2 s2 0 0.5p
cstrb strb 0 0.5p
cpdi pdi 0 2p
cready ready 0 1p

.control
save v(vdd) v(ctl_rst) v(ready) v(xclk.y)
tran 100n 4.6m
let vmid = 0.5 * vecmax(v(vdd))

* SLOW RAMP
* The logic sees ctl_rst once vdd passes its vdd/2 threshold, so ctl_rst must
* still follow vdd there. Release is taken against the present supply.
meas tran vdd_visible when v(vdd)=$&vmid rise=1
meas tran ramp_rst_v find v(ctl_rst) at=$&vdd_visible
let rst_ratio = v(ctl_rst) / (v(vdd) + 1m)
meas tran rst_release when rst_ratio=0.5 fall=1 td=$&vdd_visible
meas tran ramp_release_vdd find v(vdd) at=$&rst_release
let ramp_release_ms = rst_release * 1e3
meas tran ready_ramp when v(ready)=$&vmid rise=1
let ramp_ready_ms = ready_ramp * 1e3

* FAST STEP
meas tran rst_step_fall when v(ctl_rst)=$&vmid fall=1 td=2.811m
let step_hold_us = (rst_step_fall - 2.811m) * 1e6
meas tran ready_step when v(ready)=$&vmid rise=1 td=2.811m
let step_ready_ms = (ready_step - 2.811m) * 1e3

print ramp_rst_v ramp_release_ms ramp_release_vdd ramp_ready_ms step_hold_us step_ready_ms
.endc
.end
