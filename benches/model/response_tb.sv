// Sine of sensor imbalance into the model, iout fitted over whole cycles of the sine.

`timescale 1ns / 1ps

module response_tb #(
    parameter real FS_HZ = 10.0e3,
    parameter real FLP_HZ = 1.0e3,
    parameter real FHP_HZ = 40.0,
    parameter real F_HZ = 1.0,  // sine
    parameter real AMPLITUDE_FF = 100.0,
    parameter real SETTLE_S = 1.0,  // after the high-pass release
    parameter real PERIODS = 2.0,
    parameter real START_RAD = 0.0,  // phase at the high-pass release
    parameter logic CAL_EN = 1'b1
);

  `include "model_corner.svh"

  localparam real PI = 3.141592653589793;
  localparam real TPD_NS = 70.0e3;

  logic clk_s, clk_lp, clk_hp, pd = 1'b1;
  logic ready;
  real dc_ff = 0.0, iout;

  canal_model #(`MODEL_CORNER) dut (
      .clk_s,
      .clk_lp,
      .clk_hp,
      .pd,
      .cal_en(CAL_EN),
      .dc_ff,
      .ready,
      .iout
  );

  // CLOCKS
  model_clocks #(
      .FS_HZ (FS_HZ),
      .FLP_HZ(FLP_HZ),
      .FHP_HZ(FHP_HZ)
  ) clocks (
      .clk_s,
      .clk_lp,
      .clk_hp
  );

  initial #(TPD_NS) pd = 1'b0;

  // SINE AND FIT
  // The sine starts at START_RAD when the high-pass leaves reset. The sums of a least-squares
  // fit of iout = a + b sin + c cos are printed. iout is read at the end of s2, as the
  // transistor benches read it.
  real start_ns, phase, s, c;
  real n, sum_i, sum_s, sum_c, sum_ss, sum_cc, sum_sc, sum_is, sum_ic;
  integer samples, taken;

  initial begin
    @(negedge dut.rst_hp);
    start_ns = $realtime;
    samples = $rtoi(PERIODS * FS_HZ / F_HZ + 0.5);
    taken = 0;
    n = 0.0;
    sum_i = 0.0;
    sum_s = 0.0;
    sum_c = 0.0;
    sum_ss = 0.0;
    sum_cc = 0.0;
    sum_sc = 0.0;
    sum_is = 0.0;
    sum_ic = 0.0;
    #(SETTLE_S * 1.0e9);
    while (taken < samples) begin
      @(posedge clk_s);
      #(0.99e9 / FS_HZ);
      phase = 2.0 * PI * F_HZ * ($realtime - start_ns) * 1.0e-9 + START_RAD;
      s = $sin(phase);
      c = $cos(phase);
      n += 1.0;
      sum_i += iout;
      sum_s += s;
      sum_c += c;
      sum_ss += s * s;
      sum_cc += c * c;
      sum_sc += s * c;
      sum_is += iout * s;
      sum_ic += iout * c;
      taken += 1;
    end
    $display("fit %0.17g %0.17g %0.17g %0.17g %0.17g %0.17g %0.17g %0.17g %0.17g %0.17g", F_HZ, n, sum_i,
             sum_s, sum_c, sum_ss, sum_cc, sum_sc, sum_is, sum_ic);
    $finish;
  end

  // Imbalance updated while the plates are static, just before each transfer.
  always @(posedge clk_s) begin
    if (!pd && !dut.rst_hp) dc_ff = AMPLITUDE_FF * $sin(2.0 * PI * F_HZ * ($realtime - start_ns) * 1.0e-9 + START_RAD);
  end

endmodule
