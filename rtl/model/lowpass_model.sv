// Lossy switched-capacitor integrator: y <- (Ci y + Cin x) / (Ci + Cd) once a clk_lp cycle.

`timescale 1ns / 1ps

module lowpass_model #(
    parameter real VCM_V = 0.9,
    parameter real CIN_FF = 250.0,
    parameter real CI_FF = 1775.0,
    parameter real CD_FF = 250.0,
    parameter real A0 = 1.0e4,
    parameter real OFFSET_V = 0.0
) (
    input  logic l1,
    input  logic l2,
    input  logic rst,
    input  real  in,
    output real  out
);

  real sample;
  real y;

  initial begin
    out = VCM_V;
    sample = VCM_V;
  end

  // SAMPLE IN L1
  always @(negedge l1) sample = in;

  // RESET
  // The reset switch makes the OTA a follower of its own offset.
  always @(posedge rst) out = VCM_V + OFFSET_V / (1.0 + 1.0 / A0);

  // INTEGRATE IN L2
  always @(posedge l2) begin
    if (!rst) begin
      y = out - VCM_V;
      y = (CI_FF * (1.0 + 1.0 / A0) * y + CIN_FF * (sample - VCM_V) + (CIN_FF + CD_FF) * OFFSET_V)
          / (CI_FF + CD_FF + (CI_FF + CIN_FF + CD_FF) / A0);
      out = VCM_V + y;
    end
  end

endmodule
