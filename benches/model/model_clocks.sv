// Sensor and filter clocks of the model testbenches, phased as the transistor benches drive them.

`timescale 1ns / 1ps

module model_clocks #(
    parameter real FS_HZ = 10.0e3,
    parameter real FLP_HZ = 10.0e3,
    parameter real FHP_HZ = 400.0
) (
    output logic clk_s = 1'b0,  // initialised, so that time zero raises no edge
    output logic clk_lp = 1'b0,
    output logic clk_hp = 1'b0
);

  // clk_s and clk_lp rise together at 50 us, clk_hp at 0.37 of its period.
  initial forever #(0.5e9 / FS_HZ) clk_s = !clk_s;

  initial begin
    #(0.5e9 / FS_HZ);
    clk_lp = 1'b1;
    forever #(0.5e9 / FLP_HZ) clk_lp = !clk_lp;
  end

  initial begin
    #(0.37e9 / FHP_HZ);
    clk_hp = 1'b1;
    forever #(0.5e9 / FHP_HZ) clk_hp = !clk_hp;
  end

endmodule
