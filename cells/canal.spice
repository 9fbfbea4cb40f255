* Semicircular-canal processor, top level
.include cells/control.spice

* C-TO-V STAGE
* The drawn core and the drivers of its plates and trim lines. Plates and trim bits move
* to vref in s1, the other plate, the zero group and the half unit in s2.
.subckt cv_stage com plate_p plate_n out vcm vref ib s1 s1b s2 s2b exc cal t0 t1 t2 t3 t4 t5 pd pdb vdd vss
xcore com out vcm ib s2 s2b b0 b1 b2 b3 b4 b5 bz bh pd pdb vdd vss charge_amp
xdp plate_p s1 exc vref vdd vss plate_driver wsw=4
xdn plate_n s2 exc vref vdd vss plate_driver wsw=4
xd0 b0 s1 t0 vref vdd vss plate_driver wsw=0.42
xd1 b1 s1 t1 vref vdd vss plate_driver wsw=0.42
xd2 b2 s1 t2 vref vdd vss plate_driver wsw=0.42
xd3 b3 s1 t3 vref vdd vss plate_driver wsw=0.42
xd4 b4 s1 t4 vref vdd vss plate_driver wsw=1
xd5 b5 s1 t5 vref vdd vss plate_driver wsw=1
xdz bz s2 pdb vref vdd vss plate_driver wsw=1
xdh bh s2 cal vref vdd vss plate_driver wsw=0.42
.ends cv_stage

.subckt canal_front vdd vss vref clk_s clk_lp clk_hp pd cal_en plate_p plate_n com ready
+ gs_out vcm ib_lp ib_hp ib_os s1 s1b s2 s2b rf rfb l1 l1b l2 l2b hc hcb hd hdb rl rlb rh rhb pdi pdib

* BIAS
xbias ib_ca ib_gs ib_lp ib_hp ib_os vcm pdi pdib vdd vss bias

* CLOCKS, PHASES AND LOGIC INTERFACE
xclk clk_s clk_lp clk_hp pd cal_en ready
+ s1 s1b s2 s2b rf rfb l1 l1b l2 l2b hc hcb hd hdb strb rl rlb rh rhb
+ exc cal t0 t1 t2 t3 t4 t5 pdi pdib
+ ctl_clk ctl_rst ctl_cal_en ctl_clk_hp cmp
+ d_ready d_exc d_cal d_rst_lp d_rst_hp d_cr d_t0 d_t1 d_t2 d_t3 d_t4 d_t5
+ vdd vss clock_gen

* CONTROL
xctl ctl_clk ctl_rst ctl_cal_en ctl_clk_hp cmp strb d_ready d_exc d_cal d_rst_lp d_rst_hp d_cr
+ d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 control

* FRONT END
xca com plate_p plate_n ca_out vcm vref ib_ca s1 s1b s2 s2b exc cal t0 t1 t2 t3 t4 t5 pdi pdib vdd vss cv_stage
xgs ca_out gs_out vcm ib_gs s1 s1b s2 s2b pdi pdib vdd vss gain_stage
xcmp gs_out vcm strb cmp pdi pdib vdd vss comparator
.ends canal_front

.subckt canal vdd vss vref clk_s clk_lp clk_hp pd cal_en plate_p plate_n com iout ready
xfront vdd vss vref clk_s clk_lp clk_hp pd cal_en plate_p plate_n com ready
+ gs_out vcm ib_lp ib_hp ib_os s1 s1b s2 s2b rf rfb l1 l1b l2 l2b hc hcb hd hdb rl rlb rh rhb pdi pdib canal_front

* FILTERS AND OUTPUT
xlp gs_out lp_out vcm ib_lp l1 l1b l2 l2b rl rlb pdi pdib vdd vss lowpass
xhp lp_out hp_out vcm ib_hp hc hcb hd hdb rh rhb pdi pdib vdd vss highpass
xos hp_out iout vref vcm ib_os s1 s1b s2 s2b rf rfb pdi pdib vdd vss output_stage
.ends canal
