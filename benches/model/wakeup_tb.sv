// Wake-up events of the model at scaled clocks with cal_en high, printed as they happen.

`timescale 1ns / 1ps

module wakeup_tb;

  localparam real TPD_NS = 70.0e3;

  logic clk_s, clk_lp, clk_hp, pd = 1'b1;
  logic ready;
  real iout;

  model_clocks clocks (
      .clk_s,
      .clk_lp,
      .clk_hp
  );

  canal_model dut (
      .clk_s,
      .clk_lp,
      .clk_hp,
      .pd,
      .cal_en(1'b1),
      .dc_ff(0.0),
      .ready,
      .iout
  );

  initial #(TPD_NS) pd = 1'b0;

  // EVENTS
  // Times are taken from the fall of pd.
  always @(posedge dut.cal) $display("cal rises %0.3f ms", ($realtime - TPD_NS) * 1.0e-6);
  always @(negedge dut.cal) begin
    #1 if (!pd) $display("cal falls %0.3f ms, trim %0d", ($realtime - TPD_NS) * 1.0e-6, dut.trim);
  end
  initial begin
    @(posedge dut.strb) $display("first strobe %0.4f ms", ($realtime - TPD_NS) * 1.0e-6);
  end
  always @(posedge dut.exc) $display("excitation starts %0.3f ms", ($realtime - TPD_NS) * 1.0e-6);
  always @(posedge ready) $display("ready %0.3f ms", ($realtime - TPD_NS) * 1.0e-6);
  always @(negedge dut.rst_lp) $display("low-pass released %0.3f ms", ($realtime - TPD_NS) * 1.0e-6);
  always @(negedge dut.rst_hp) $display("high-pass released %0.3f ms", ($realtime - TPD_NS) * 1.0e-6);
  always @(dut.trim) if (dut.cal) $display("trim %0d at %0.3f ms", dut.trim, ($realtime - TPD_NS) * 1.0e-6);

  initial #(8.0e6) $finish;

endmodule
