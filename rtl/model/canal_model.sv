// Real-number model of the canal processor around its own control logic.

`timescale 1ns / 1ps

module canal_model #(
    // BIAS, REFERENCE AND POWER-ON RESET
    parameter real VCM_V = 0.9,
    parameter real POR_NS = 20.0e3,  // power-on reset after the supply is up

    // CHARGE AMPLIFIER AND TRIM
    parameter real CV_GAIN_V_PER_FF = -2.4e-4,
    parameter real CA_OFFSET_V = 0.0,
    parameter real CAL_OFFSET_V = 0.0,
    parameter real TRIM_UNIT_FF = 7.0,
    parameter real TRIM_HALF_FF = -3.5,

    // GAIN STAGE
    parameter real GS_CS_FF = 1000.0,
    parameter real GS_CF_FF = 250.0,
    parameter real GS_CD_FF = 250.0,
    parameter real GS_A0 = 1.0e4,
    parameter real GS_OFFSET_V = 0.0,

    // COMPARATOR
    parameter real CMP_OFFSET_V = 0.0,
    parameter real CMP_POLARITY = 1.0,

    // LOW-PASS
    parameter real LP_CIN_FF = 250.0,
    parameter real LP_CI_FF = 1775.0,
    parameter real LP_CD_FF = 250.0,
    parameter real LP_A0 = 1.0e4,
    parameter real LP_OFFSET_V = 0.0,

    // HIGH-PASS
    parameter real HP_C1_FF = 3500.0,
    parameter real HP_CI_FF = 4480.0,
    parameter real HP_CR_FF = 24.9,
    parameter real HP_A0 = 1.0e4,
    parameter real HP_OFFSET_V = 0.0,

    // HOLD, V-TO-I AND MIRROR
    parameter real OS_CS_FF = 500.0,
    parameter real OS_CF_FF = 500.0,
    parameter real OS_CV_FF = 250.0,
    parameter real OS_CD_FF = 500.0,
    parameter real OS_CX_FF = 1250.0,
    parameter real OS_A0 = 1.0e4,
    parameter real OS_SIGN = 1.0,
    parameter real OS_N_REST_V = 0.3,
    parameter real VI_GM_S = 8.4e-7,
    parameter real VI_REST_A = 2.5e-7,
    parameter real MIRROR_RATIO = 4.0,
    parameter real IOUT_REST_A = 1.0e-6
) (
    input  logic clk_s,
    input  logic clk_lp,
    input  logic clk_hp,
    input  logic pd,
    input  logic cal_en,
    input  real  dc_ff,  // sensor imbalance
    output logic ready,
    output real  iout
);

  // PHASES
  // Every phase starts 100 ns after the clock edge that causes it and ends 5 ns after the
  // opposite edge, as in clock_gen. The strobe runs only during calibration.
  logic s1, s2, l1, l2, strb;
  logic exc, cal, rst_lp, rst_hp, cr, cmp, por, logic_ready;
  logic [5:0] trim;

  // POWER-ON RESET
  // As in clock_gen, the logic is reset by pd or by the supply detector. The detector's
  // output rises with the supply, 1 ns after time zero, so that it is an edge for the
  // registers whatever state they start in.
  initial begin
    por = 1'b0;
    #1 por = 1'b1;
    #(POR_NS) por = 1'b0;
  end

  assign #(100, 5) s1 = clk_s && !pd;
  assign #(100, 5) s2 = !clk_s || pd;
  assign #(100, 5) l1 = !clk_lp || pd;
  assign #(100, 5) l2 = clk_lp && !pd;

  initial strb = 1'b0;
  always @(posedge clk_s) begin
    if (cal && !pd) begin
      #600 strb = 1'b1;
      #45 strb = 1'b0;
    end
  end

  // CONTROL
  control u_control (
      .clk(clk_s),
      .rst(pd || por),
      .cal_en,
      .clk_hp,
      .cmp,
      .strb,
      .ready(logic_ready),
      .exc,
      .cal,
      .rst_lp,
      .rst_hp,
      .cr,
      .trim
  );

  assign ready = logic_ready && !pd;

  // SIGNAL CHAIN
  real ca_out, gs_out, lp_out, hp_out, n;

  charge_amp_model #(
      .VCM_V(VCM_V),
      .CV_GAIN_V_PER_FF(CV_GAIN_V_PER_FF),
      .CA_OFFSET_V(CA_OFFSET_V),
      .CAL_OFFSET_V(CAL_OFFSET_V),
      .TRIM_UNIT_FF(TRIM_UNIT_FF),
      .TRIM_HALF_FF(TRIM_HALF_FF)
  ) u_charge_amp (
      .s1,
      .pd,
      .exc,
      .cal,
      .trim,
      .dc_ff,
      .out(ca_out)
  );

  gain_stage_model #(
      .VCM_V(VCM_V),
      .CS_FF(GS_CS_FF),
      .CF_FF(GS_CF_FF),
      .CD_FF(GS_CD_FF),
      .A0(GS_A0),
      .OFFSET_V(GS_OFFSET_V)
  ) u_gain_stage (
      .s1,
      .s2,
      .pd,
      .in (ca_out),
      .out(gs_out)
  );

  comparator_model #(
      .OFFSET_V(CMP_OFFSET_V),
      .POLARITY(CMP_POLARITY)
  ) u_comparator (
      .strb,
      .pd,
      .inp(gs_out),
      .inn(VCM_V),
      .out(cmp)
  );

  lowpass_model #(
      .VCM_V(VCM_V),
      .CIN_FF(LP_CIN_FF),
      .CI_FF(LP_CI_FF),
      .CD_FF(LP_CD_FF),
      .A0(LP_A0),
      .OFFSET_V(LP_OFFSET_V)
  ) u_lowpass (
      .l1,
      .l2,
      .rst(rst_lp || pd),
      .in (gs_out),
      .out(lp_out)
  );

  highpass_model #(
      .VCM_V(VCM_V),
      .C1_FF(HP_C1_FF),
      .CI_FF(HP_CI_FF),
      .CR_FF(HP_CR_FF),
      .A0(HP_A0),
      .OFFSET_V(HP_OFFSET_V)
  ) u_highpass (
      .s2,
      .rst(rst_hp || pd),
      .bleed(cr),
      .in(lp_out),
      .out(hp_out)
  );

  output_stage_model #(
      .VCM_V(VCM_V),
      .CS_FF(OS_CS_FF),
      .CF_FF(OS_CF_FF),
      .CV_FF(OS_CV_FF),
      .CD_FF(OS_CD_FF),
      .CX_FF(OS_CX_FF),
      .A0(OS_A0),
      .SIGN(OS_SIGN),
      .N_REST_V(OS_N_REST_V),
      .VI_GM_S(VI_GM_S),
      .VI_REST_A(VI_REST_A),
      .MIRROR_RATIO(MIRROR_RATIO),
      .IOUT_REST_A(IOUT_REST_A)
  ) u_output_stage (
      .s1,
      .s2,
      .pd,
      .in(hp_out),
      .n,
      .iout
  );

endmodule
