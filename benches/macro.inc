* The whole macro, sourcing iout into the stimulator's diode-connected input.

* STIMULATOR INPUT
vout iout iout_load 0
xstim iout_load iout_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MACRO
xcanal vdd 0 vref clk_s clk_lp clk_hp pd cal_en plate_p plate_n com iout ready canal
