// Switched-capacitor high-pass: charge on the summing node, bled by Cr once a clk_hp tick.

`timescale 1ns / 1ps

module highpass_model #(
    parameter real VCM_V = 0.9,
    parameter real C1_FF = 3500.0,
    parameter real CI_FF = 4480.0,
    parameter real CR_FF = 24.9,
    parameter real A0 = 1.0e4,
    parameter real OFFSET_V = 0.0
) (
    input  logic s2,
    input  logic rst,
    input  logic bleed,  // Cr dumped in this s2
    input  real  in,
    output real  out
);

  real charge;  // fF V on the summing node, C1, Ci and Cr plates
  real feedback;  // Ci, with Cr across it except while it is dumped
  real vx;
  real y;

  function automatic real output_for(input real q, input real v_in, input real c_fb);
    return ((C1_FF + c_fb) * OFFSET_V - C1_FF * (v_in - VCM_V) - q) / (c_fb + (C1_FF + c_fb) / A0);
  endfunction

  initial begin
    charge = 0.0;
    feedback = CI_FF + CR_FF;
    out = VCM_V;
  end

  // CONTINUOUS TRANSFER
  // While in reset, x is tied to out and Q follows the input.
  always @(in or rst or charge or feedback) begin
    if (rst) begin
      y = OFFSET_V / (1.0 + 1.0 / A0);
      charge = C1_FF * (y - (in - VCM_V));
      out = VCM_V + y;
    end else begin
      out = VCM_V + output_for(charge, in, feedback);
    end
  end

  // BLEED
  // Cr sits across Ci between ticks. In the tick's s2 it leaves x with its charge and is
  // dumped to vcm, and it returns empty when s2 ends.
  always @(posedge s2) begin
    if (bleed && !rst) begin
      y = output_for(charge, in, CI_FF + CR_FF);
      vx = OFFSET_V - y / A0;
      charge = charge - CR_FF * (vx - y);
      feedback = CI_FF;
    end
  end

  always @(negedge s2) feedback = CI_FF + CR_FF;

endmodule
