// Charge integrator with its offset-trim array, one transfer per sensor cycle.

`timescale 1ns / 1ps

module charge_amp_model #(
    parameter real VCM_V = 0.9,
    parameter real CV_GAIN_V_PER_FF = -2.4e-4,  // output per fF of sensor imbalance
    parameter real CA_OFFSET_V = 0.0,  // plates moving, code 32
    parameter real CAL_OFFSET_V = 0.0,  // plates static, code 32
    parameter real TRIM_UNIT_FF = 7.0,  // one code, referred to the sensor
    parameter real TRIM_HALF_FF = -3.5  // antiphase half unit, during calibration
) (
    input  logic       s1,
    input  logic       pd,
    input  logic       exc,
    input  logic       cal,
    input  logic [5:0] trim,
    input  real        dc_ff,  // sensor imbalance
    output real        out
);

  real charge_ff;

  initial out = VCM_V;

  // TRANSFER IN S1
  // The plates move only with excitation, while the trim lines move in every s1.
  always @(posedge s1 or posedge pd) begin
    if (pd) begin
      out = VCM_V;
    end else begin
      charge_ff = (real'(trim) - 32.0) * TRIM_UNIT_FF + (cal ? TRIM_HALF_FF : 0.0);
      if (exc) out = VCM_V + CA_OFFSET_V + CV_GAIN_V_PER_FF * (dc_ff + charge_ff);
      else out = VCM_V + CAL_OFFSET_V + CV_GAIN_V_PER_FF * charge_ff;
    end
  end

endmodule
