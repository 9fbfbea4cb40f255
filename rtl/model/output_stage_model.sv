// Hold, V-to-I and x4 mirror: node N follows the high-pass once a sensor cycle, iout takes N late in the next s1.

`timescale 1ns / 1ps

module output_stage_model #(
    parameter real VCM_V = 0.9,
    parameter real CS_FF = 500.0,
    parameter real CF_FF = 500.0,
    parameter real CV_FF = 250.0,
    parameter real CD_FF = 500.0,
    parameter real CX_FF = 1250.0,
    parameter real A0 = 1.0e4,
    parameter real SIGN = 1.0,  // +1: N rises with the input
    parameter real N_REST_V = 0.3,  // node N with the input at vcm
    parameter real VI_GM_S = 8.4e-7,  // current in R per volt at N
    parameter real VI_REST_A = 2.5e-7,  // current in R at rest
    parameter real MIRROR_RATIO = 4.0,
    parameter real IOUT_REST_A = 1.0e-6
) (
    input  logic s1,
    input  logic s2,
    input  logic pd,
    input  real  in,
    output real  n,
    output real  iout
);

  // Cd returns the old output to x. Where it differs from Cf (its wire load), the hold keeps
  // (Cf - Cd)/Cf of the last update, and its DC gain is Cs/Cd. Finite gain loads x with
  // every capacitor on it.
  localparam real LOOP = 1.0 + (CF_FF + CS_FF + CV_FF + CD_FF + CX_FF) / (A0 * CF_FF);
  localparam real GAIN = SIGN * (CS_FF / CF_FF) / LOOP;
  localparam real MEMORY = ((CF_FF - CD_FF) / CF_FF) / LOOP;

  real sample;
  real resistor_a;

  initial begin
    sample = VCM_V;
    n = 0.0;
    iout = 0.0;
  end

  // SAMPLE IN S1, MIRROR REFRESHED
  // The mirror's gate is held across both edges and takes the pass gate late in s1, so iout
  // changes when s1 ends, to the N of the last update.
  always @(negedge s1) begin
    sample = in;
    if (!pd) begin
      resistor_a = VI_REST_A + VI_GM_S * (n - N_REST_V);
      iout = IOUT_REST_A + MIRROR_RATIO * (resistor_a - VI_REST_A);
      if (iout < 0.0) iout = 0.0;
    end
  end

  // UPDATE IN S2
  // N_REST_V is simulated with the input at vcm, so the OTA's own offset is already in it.
  always @(posedge s2 or posedge pd) begin
    if (pd) begin
      n = 0.0;
      iout = 0.0;
    end else begin
      n = N_REST_V + GAIN * (sample - VCM_V) + MEMORY * (n - N_REST_V);
      if (n < 0.0) n = 0.0;
    end
  end

endmodule
