// Known answers of each block model, printed as "name value" for tests/test_model.py.

`timescale 1ns / 1ps

module blocks_tb;

  localparam real VCM = 0.9;
  localparam real BIG = 1.0e12;  // OTA gain that makes every finite-gain term vanish

  logic s1 = 1'b0, s2 = 1'b0, l1 = 1'b0, l2 = 1'b0, pd = 1'b0, bleed = 1'b0;
  logic lp_rst = 1'b1, hp_rst = 1'b1;
  logic strb = 1'b0, exc = 1'b1, cal = 1'b0;
  logic [5:0] trim = 6'd32;
  real dc_ff = 0.0, gs_in = VCM, lp_in = VCM, hp_in = VCM, os_in = VCM;
  real ca_out, gs_out, lp_out, hp_out, n, iout, cmp_in = VCM;
  logic cmp;

  charge_amp_model #(.VCM_V(VCM), .CV_GAIN_V_PER_FF(-2.0e-4), .CA_OFFSET_V(0.0), .CAL_OFFSET_V(0.0),
                     .TRIM_UNIT_FF(7.0), .TRIM_HALF_FF(3.5))
      u_charge_amp (.s1, .pd, .exc, .cal, .trim, .dc_ff, .out(ca_out));
  gain_stage_model #(.VCM_V(VCM), .CS_FF(1000.0), .CF_FF(250.0), .CD_FF(250.0), .A0(BIG), .OFFSET_V(0.0))
      u_gain_stage (.s1, .s2, .pd, .in(gs_in), .out(gs_out));
  lowpass_model #(.VCM_V(VCM), .CIN_FF(250.0), .CI_FF(750.0), .CD_FF(250.0), .A0(BIG), .OFFSET_V(0.0))
      u_lowpass (.l1, .l2, .rst(lp_rst), .in(lp_in), .out(lp_out));
  highpass_model #(.VCM_V(VCM), .C1_FF(2000.0), .CI_FF(1000.0), .CR_FF(250.0), .A0(BIG), .OFFSET_V(0.0))
      u_highpass (.s2, .rst(hp_rst), .bleed, .in(hp_in), .out(hp_out));
  output_stage_model #(.VCM_V(VCM), .CS_FF(500.0), .CF_FF(500.0), .A0(BIG), .SIGN(1.0), .N_REST_V(0.3),
                       .VI_GM_S(1.0e-6), .VI_REST_A(0.3e-6), .MIRROR_RATIO(4.0), .IOUT_REST_A(1.2e-6))
      u_output_stage (.s1, .s2, .pd, .in(os_in), .n, .iout);
  real n_damped, iout_damped;
  output_stage_model #(.VCM_V(VCM), .CS_FF(500.0), .CF_FF(500.0), .CD_FF(520.0), .A0(BIG), .SIGN(1.0),
                       .N_REST_V(0.3), .VI_GM_S(1.0e-6), .VI_REST_A(0.3e-6), .MIRROR_RATIO(4.0),
                       .IOUT_REST_A(1.2e-6))
      u_damped (.s1, .s2, .pd, .in(os_in), .n(n_damped), .iout(iout_damped));
  comparator_model #(.OFFSET_V(2.0e-3), .POLARITY(1.0))
      u_comparator (.strb, .pd, .inp(cmp_in), .inn(VCM), .out(cmp));

  task automatic cycle;
    #100 s1 = 1'b1;
    #100 s1 = 1'b0;
    #100 s2 = 1'b1;
    #100 s2 = 1'b0;
  endtask

  task automatic lp_cycle;
    #100 l1 = 1'b1;
    #100 l1 = 1'b0;
    #100 l2 = 1'b1;
    #100 l2 = 1'b0;
  endtask

  task automatic strobe;
    #100 strb = 1'b1;
    #50 strb = 1'b0;
  endtask

  initial begin
    // CHARGE AMPLIFIER: +10 fF, then one trim code, then the half unit with the plates static
    dc_ff = 10.0;
    cycle();
    $display("ca_dc10 %0.12g", ca_out - VCM);
    dc_ff = 0.0;
    trim = 6'd33;
    cycle();
    $display("ca_code33 %0.12g", ca_out - VCM);
    trim = 6'd32;
    exc = 1'b0;
    cal = 1'b1;
    dc_ff = 50.0;
    cycle();
    $display("ca_half %0.12g", ca_out - VCM);

    // GAIN STAGE: 10 mV in, twice
    gs_in = VCM + 0.01;
    cycle();
    $display("gs_first %0.12g", gs_out - VCM);
    cycle();
    $display("gs_second %0.12g", gs_out - VCM);

    // LOW-PASS: pole Ci/(Ci+Cd) = 0.75 and DC gain Cin/Cd = 1 from a 100 mV step
    lp_rst = 1'b0;
    lp_in = VCM + 0.1;
    lp_cycle();
    $display("lp_one %0.12g", lp_out - VCM);
    repeat (9) lp_cycle();
    $display("lp_ten %0.12g", lp_out - VCM);

    // HIGH-PASS: gain -C1/(Ci+Cr), then one bleed leaves Ci/(Ci+Cr) of the output
    hp_in = VCM + 0.01;
    #10 $display("hp_reset %0.12g", hp_out - VCM);
    hp_in = VCM;
    #10 hp_rst = 1'b0;
    hp_in = VCM + 0.01;
    #10 $display("hp_step %0.12g", hp_out - VCM);
    bleed = 1'b1;
    cycle();
    bleed = 1'b0;
    #10 $display("hp_bled %0.12g", hp_out - VCM);
    cycle();
    $display("hp_held %0.12g", hp_out - VCM);

    // HOLD AND V-TO-I: 50 mV in
    os_in = VCM + 0.05;
    cycle();
    $display("os_n %0.12g", n);
    $display("os_iout_before %0.12g", iout);
    cycle();
    $display("os_iout %0.12g", iout);
    $display("os_damped %0.12g", n_damped);

    // COMPARATOR: 1 mV and 3 mV above vcm against a 2 mV offset
    cmp_in = VCM + 1.0e-3;
    strobe();
    $display("cmp_1mv %0d", cmp);
    cmp_in = VCM + 3.0e-3;
    strobe();
    $display("cmp_3mv %0d", cmp);
    $finish;
  end

endmodule
