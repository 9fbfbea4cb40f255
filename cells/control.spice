.subckt control clk rst cal_en clk_hp cmp strb ready exc cal rst_lp rst_hp cr t0 t1 t2 t3 t4 t5

* BRIDGES AND LOGIC
* The logic is rtl/control.sv synthesised into XSPICE gates (make rtl). Trim MSB first.
ain [clk rst cal_en clk_hp cmp strb] [dclk drst dcal_en dclk_hp dcmp dstrb] control_in
xlogic dclk drst dcal_en dclk_hp dcmp dstrb dready dexc dcal drst_lp drst_hp dcr dt5 dt4 dt3 dt2 dt1 dt0 control_gates
aout [dready dexc dcal drst_lp drst_hp dcr dt5 dt4 dt3 dt2 dt1 dt0] [ready exc cal rst_lp rst_hp cr t5 t4 t3 t2 t1 t0] control_out

.model control_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model control_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
.ends control

.include build/rtl/control_gates.spice
