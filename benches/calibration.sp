wake-up calibration of the front end, then a known step of the sensor capacitance

.param fs=10k flp=10k fhp=400
.param tpd=70u tpdoff=1 calen=1
.param c0=5p dc0=0 tstep=2.12m dstep=100f
vsup vdd 0 {vdd}
.include benches/harness.inc
.include cells/canal.spice

* FRONT END
* The low-pass is the gain stage's real load. The high-pass's C1 into its virtual ground
* stands in as the low-pass's own load.
xfront vdd 0 vref clk_s clk_lp clk_hp pd cal_en plate_p plate_n com ready
+ gs_out vcm ib_lp ib_hp ib_os s1 s1b s2 s2b rf rfb l1 l1b l2 l2b hc hcb hd hdb rl rlb rh rhb pdi pdib canal_front
xlp gs_out lp_out vcm ib_lp l1 l1b l2 l2b rl rlb pdi pdib vdd 0 lowpass
clpload lp_out 0 3.5p
* The high-pass bias copy feeds its diode through an ammeter, for the bias's settling.
vbias ib_hp ib_hp_diode 0
xdhp ib_hp_diode ib_hp_diode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdos ib_os ib_os 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
save v(gs_out) v(vcm) v(xfront.ca_out) i(vbias) v(ready)
tran 1u 2.5m
let offset = v(gs_out) - v(vcm)
let ca = v(xfront.ca_out) - v(vcm)
let bias = i(vbias)
wrdata calibration.txt offset ca bias v(ready)
.endc
.end
