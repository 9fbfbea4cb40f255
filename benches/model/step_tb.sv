// Step of sensor imbalance into the model at scaled clocks, iout once a sensor cycle.

`timescale 1ns / 1ps

module step_tb #(
    parameter real FS_HZ = 10.0e3,
    parameter real FLP_HZ = 10.0e3,
    parameter real FHP_HZ = 400.0,
    parameter real TSTEP_S = 4.02e-3,
    parameter real DSTEP_FF = 200.0,
    parameter real STOP_S = 14.22e-3,
    parameter logic CAL_EN = 1'b0
);

  `include "model_corner.svh"

  localparam real TPD_NS = 70.0e3;

  logic clk_s, clk_lp, clk_hp, pd = 1'b1;
  logic ready;
  real dc_ff = 0.0, iout;
  integer file;
  string path;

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

  // STEP
  // The step is applied while the plates are static, as the transistor bench applies it.
  initial begin
    #(TSTEP_S * 1.0e9);
    dc_ff = DSTEP_FF;
  end

  // OUTPUT
  // Rows of time and iout at the end of s2, in the layout of ngspice's wrdata.
  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "step_tb: no +out=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "step_tb: cannot write %s", path);
    forever begin
      @(posedge clk_s);
      #(0.99e9 / FS_HZ);
      $fwrite(file, "%0.9e %0.9e\n", $realtime * 1.0e-9, iout);
      if ($realtime * 1.0e-9 > STOP_S) begin
        $fclose(file);
        $finish;
      end
    end
  end

endmodule
