// Power-on reset of the control logic from unknown or random register states, pd held low.

`timescale 1ns / 1ps

module reset_tb #(
    parameter real FS_HZ = 10.0e3,
    parameter real FHP_HZ = 400.0
);

  localparam real IOUT_TOLERANCE_A = 1.0e-12;

  logic clk_s, clk_lp, clk_hp;
  logic ready;
  real iout;
  int start, seed;

  canal_model dut (
      .clk_s,
      .clk_lp,
      .clk_hp,
      .pd(1'b0),
      .cal_en(1'b1),
      .dc_ff(0.0),
      .ready,
      .iout
  );

  // CLOCKS
  model_clocks #(
      .FS_HZ (FS_HZ),
      .FLP_HZ(FS_HZ),
      .FHP_HZ(FHP_HZ)
  ) clocks (
      .clk_s,
      .clk_lp,
      .clk_hp
  );

  // RANDOM START
  // Seed 0 leaves Icarus's own unknown start. Any other seed forces a random value into
  // every register and releases it before the power-on reset rises at 1 ns, so that the
  // registers keep the values until the reset acts. Neighbouring small seeds give nearly
  // equal first draws, so the seed is spread out and four draws are thrown away.
  logic [3:0] step;
  logic [5:0] probe, trim;
  logic [1:0] wait_count, hp_sync, tick_count;
  logic decision, excite, excite_late, hp_last, cal, logic_ready, rst_lp, rst_hp, cr;

  function automatic int draw(input int bits);
    return $dist_uniform(seed, 0, (1 << bits) - 1);
  endfunction

  initial begin
    if (!$value$plusargs("seed=%d", start)) $fatal(1, "reset_tb: no +seed=N");
    seed = start * 7919;
    if (start != 0) begin
      repeat (4) void'(draw(6));
      step = draw(4);
      probe = draw(6);
      trim = draw(6);
      wait_count = draw(2);
      hp_sync = draw(2);
      tick_count = draw(2);
      {decision, excite, excite_late, hp_last, cal, logic_ready, rst_lp, rst_hp, cr} = draw(9);
      force dut.u_control.step = step;
      force dut.u_control.probe = probe;
      force dut.u_control.trim = trim;
      force dut.u_control.wait_count = wait_count;
      force dut.u_control.hp_sync = hp_sync;
      force dut.u_control.tick_count = tick_count;
      force dut.u_control.decision = decision;
      force dut.u_control.excite = excite;
      force dut.u_control.excite_late = excite_late;
      force dut.u_control.hp_last = hp_last;
      force dut.u_control.cal = cal;
      force dut.u_control.ready = logic_ready;
      force dut.u_control.rst_lp = rst_lp;
      force dut.u_control.rst_hp = rst_hp;
      force dut.u_control.cr = cr;
      $display("deposited step %b probe %b trim %b wait_count %b hp_sync %b tick_count %b decision %b excite %b",
               step, probe, trim, wait_count, hp_sync, tick_count, decision, excite,
               " excite_late %b hp_last %b cal %b ready %b rst_lp %b rst_hp %b cr %b",
               excite_late, hp_last, cal, logic_ready, rst_lp, rst_hp, cr);
      #0.5;
      release dut.u_control.step;
      release dut.u_control.probe;
      release dut.u_control.trim;
      release dut.u_control.wait_count;
      release dut.u_control.hp_sync;
      release dut.u_control.tick_count;
      release dut.u_control.decision;
      release dut.u_control.excite;
      release dut.u_control.excite_late;
      release dut.u_control.hp_last;
      release dut.u_control.cal;
      release dut.u_control.ready;
      release dut.u_control.rst_lp;
      release dut.u_control.rst_hp;
      release dut.u_control.cr;
    end
  end

  // OUTPUTS IN RESET
  // Checked halfway through the power-on reset, well before the first clk_s edge. The output
  // mirror's held gate has not been refreshed yet, so the mirror is off and iout is zero. With
  // pd low the high-pass is held in reset and the hold follows it, so iout takes its rest when
  // s1 first ends, after the first refresh; that is checked 1 us later.
  int bad = 0;

  task automatic judge(input string name, input logic ok, input string value, input string expected);
    if (ok === 1'b1) begin
      $display("output %s %s %s ok", name, value, expected);
    end else begin
      bad++;
      $display("output %s %s %s bad", name, value, expected);
    end
  endtask

  initial begin
    #(1.0 + dut.POR_NS / 2.0);
    if (dut.por !== 1'b1) $fatal(1, "reset_tb: the power-on reset is not active at the check");
    judge("ready", dut.u_control.ready === 1'b0, $sformatf("%b", dut.u_control.ready), "0");
    judge("exc", dut.exc === 1'b0, $sformatf("%b", dut.exc), "0");
    judge("cal", dut.cal === 1'b0, $sformatf("%b", dut.cal), "0");
    judge("rst_lp", dut.rst_lp === 1'b1, $sformatf("%b", dut.rst_lp), "1");
    judge("rst_hp", dut.rst_hp === 1'b1, $sformatf("%b", dut.rst_hp), "1");
    judge("cr", dut.cr === 1'b0, $sformatf("%b", dut.cr), "0");
    judge("trim", dut.trim === 6'd32, $sformatf("%b", dut.trim), "100000");
    judge("model_ready", ready === 1'b0, $sformatf("%b", ready), "0");
    judge("iout", $abs(iout) <= IOUT_TOLERANCE_A, $sformatf("%0.6g", iout), "0");
    @(negedge dut.s1);
    #1000;
    judge("iout_refreshed", $abs(iout - dut.IOUT_REST_A) <= IOUT_TOLERANCE_A, $sformatf("%0.6g", iout),
          $sformatf("%0.6g", dut.IOUT_REST_A));
    $display("reset_summary %0d %0d", start, bad);
    $finish;
  end

endmodule
