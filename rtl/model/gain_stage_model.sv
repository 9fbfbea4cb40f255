// Fully damped switched-capacitor amplifier of gain Cs/Cf, updated in s2.

`timescale 1ns / 1ps

module gain_stage_model #(
    parameter real VCM_V = 0.9,
    parameter real CS_FF = 1000.0,
    parameter real CF_FF = 250.0,
    parameter real CD_FF = 250.0,
    parameter real A0 = 1.0e4,  // OTA DC gain
    parameter real OFFSET_V = 0.0  // OTA input offset
) (
    input  logic s1,
    input  logic s2,
    input  logic pd,
    input  real  in,
    output real  out
);

  real sample;  // input held on Cs at the end of s1
  real previous;  // output held on Cd in s1
  real y;

  initial begin
    out = VCM_V;
    sample = VCM_V;
  end

  // SAMPLE
  always @(negedge s1) begin
    sample = in;
    previous = out - VCM_V;
  end

  // UPDATE
  // Charge on the summing node with its finite-gain error, vx = offset - y/A0. Cd returns
  // the old output, which cancels what Cf kept of it.
  always @(posedge s2 or posedge pd) begin
    if (pd) begin
      out = VCM_V;
    end else begin
      y = (CS_FF * (sample - VCM_V) + (CS_FF + CD_FF) * OFFSET_V + (CF_FF / A0 + CF_FF - CD_FF) * previous)
          / (CF_FF + (CF_FF + CS_FF + CD_FF) / A0);
      out = VCM_V + y;
    end
  end

endmodule
