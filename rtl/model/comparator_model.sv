// StrongARM comparator on the gain stage with its input offset, decided at the strobe.

`timescale 1ns / 1ps

module comparator_model #(
    parameter real OFFSET_V = 0.0,  // input above vcm at which the decision flips
    parameter real POLARITY = 1.0  // +1: high when the input is above vcm
) (
    input  logic strb,
    input  logic pd,
    input  real  inp,
    input  real  inn,
    output logic out
);

  initial out = 1'b0;

  // The SR latch holds the decision from the strobe until the next one.
  always @(posedge strb or posedge pd) begin
    if (pd) out <= 1'b0;
    else out <= (POLARITY * (inp - inn - OFFSET_V) > 0.0);
  end

endmodule
