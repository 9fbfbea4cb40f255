// Self-checking testbench of the control logic inside the real-number model, at scaled clocks.

`timescale 1ns / 1ps

module logic_tb #(
    parameter real FS_HZ = 10.0e3,
    parameter real FHP_HZ = 400.0,
    parameter logic CAL_EN = 1'b1,
    parameter real CAL_OFFSET_V = 0.0,
    parameter real PD_AGAIN_NS = 0.0,  // pd raised again mid-run, 0 for never
    parameter real PD_AGAIN_FOR_NS = 300.0e3,
    parameter int STOP_CYCLES = 200
);

  localparam real TPD_NS = 70.0e3;
  localparam real IOUT_TOLERANCE_A = 1.0e-12;
  localparam int FIRST_TRIAL = 4;
  localparam int LAST_DECISION = 16;
  localparam int ARMED_AT = CAL_EN ? LAST_DECISION : FIRST_TRIAL;  // rising edge that arms excitation

  logic clk_s, clk_lp, clk_hp, pd = 1'b1;
  logic ready;
  real dc_ff = 0.0, iout;

  canal_model #(
      .CAL_OFFSET_V(CAL_OFFSET_V)
  ) dut (
      .clk_s,
      .clk_lp,
      .clk_hp,
      .pd,
      .cal_en(CAL_EN),
      .dc_ff,
      .ready,
      .iout
  );

  // CLOCKS AND POWER-DOWN
  model_clocks #(
      .FS_HZ (FS_HZ),
      .FLP_HZ(FS_HZ),
      .FHP_HZ(FHP_HZ)
  ) clocks (
      .clk_s,
      .clk_lp,
      .clk_hp
  );

  initial begin
    #(TPD_NS) pd = 1'b0;
    if (PD_AGAIN_NS > 0.0) begin
      #(PD_AGAIN_NS - TPD_NS) pd = 1'b1;
      #(PD_AGAIN_FOR_NS) pd = 1'b0;
    end
  end

  // CHECK BOOKKEEPING
  typedef enum int {
    RESET_UNDER_PD,
    EXC_AFTER_SEARCH,
    CAL_WINDOW,
    CAL_STAYS_LOW,
    READY_RELEASE,
    LOWPASS_RELEASE,
    HIGHPASS_RELEASE,
    IOUT_AT_REST,
    TRIM_AT_ZERO,
    SAR_START,
    SAR_CODE,
    TRIM_HELD,
    CR_AFTER_TICK,
    CR_ONE_CYCLE,
    CR_IN_RESET,
    BLEEDS_PER_PERIOD,
    CHECKS
  } check_t;

  int  evaluations[CHECKS];
  int  misses[CHECKS];
  bit  applies[CHECKS];

  function automatic string label(input check_t which);
    string name = which.name();
    string result = "";
    byte letter;
    for (int i = 0; i < name.len(); i++) begin
      letter = name[i];
      if (letter >= "A" && letter <= "Z") letter = letter + 8'd32;
      result = {result, string'(letter)};
    end
    return result;
  endfunction

  task automatic expect_that(input check_t which, input logic ok, input string what);
    evaluations[which]++;
    if (ok !== 1'b1) begin
      misses[which]++;
      if (misses[which] <= 3) $display("miss %s at %0.1f us: %s", label(which), $realtime * 1.0e-3, what);
    end
  endtask

  // EXPECTED CODE
  // Code nearest to the offset that the search sees with the plates static.
  real offset_ff;
  int  expected_code;

  initial begin
    offset_ff = dut.CAL_OFFSET_V / dut.CV_GAIN_V_PER_FF;
    expected_code = 0;
    for (int code = 1; code < 64; code++)
      if ($abs(offset_ff + (code - 32) * dut.TRIM_UNIT_FF) < $abs(offset_ff + (expected_code - 32) * dut.TRIM_UNIT_FF))
        expected_code = code;
    $display("case offset_ff %0.6f expected_code %0d", offset_ff, expected_code);

    for (int i = 0; i < CHECKS; i++) applies[i] = 1'b1;
    applies[CAL_WINDOW] = CAL_EN;
    applies[SAR_START] = CAL_EN;
    applies[SAR_CODE] = CAL_EN;
    applies[TRIM_HELD] = CAL_EN;
    applies[CAL_STAYS_LOW] = !CAL_EN;
    applies[TRIM_AT_ZERO] = !CAL_EN;
  end

  // SEQUENCE TRACKER
  // Rising clk_s edges since the logic left reset, and the bench's own copy of the clk_hp
  // synchroniser. The copy is cleared in reset as the logic's is, because a clk_hp that is
  // high at the release then counts as a rising edge for both.
  int edges = 0;
  logic [3:0] hp_history = '0;
  int ticks_after_ready = 0;
  bit released = 1'b0;
  logic [5:0] armed_trim;
  logic cr_last = 1'b0, rst_hp_last = 1'b1;

  function automatic logic at_reset_values();
    return dut.u_control.ready === 1'b0 && ready === 1'b0 && dut.exc === 1'b0 && dut.cal === 1'b0
        && dut.rst_lp === 1'b1 && dut.rst_hp === 1'b1 && dut.cr === 1'b0 && dut.trim === 6'd32 && iout == 0.0;
  endfunction

  function automatic string outputs();
    return $sformatf("ready %b/%b exc %b cal %b rst_lp %b rst_hp %b cr %b trim %0d iout %0.4g",
                     dut.u_control.ready, ready, dut.exc, dut.cal, dut.rst_lp, dut.rst_hp, dut.cr, dut.trim, iout);
  endfunction

  // RISING EDGES
  always @(posedge clk_s) begin
    bit held, tick, released_before;
    logic sampled_hp;
    held = pd || dut.por;
    sampled_hp = clk_hp;
    #1;
    if (held) begin
      edges = 0;
      hp_history = '0;
      ticks_after_ready = 0;
      released = 1'b0;
      if (pd) expect_that(RESET_UNDER_PD, at_reset_values(), outputs());
    end else begin
      edges++;
      hp_history = {hp_history[2:0], sampled_hp};
      tick = hp_history[2] && !hp_history[3];
      released_before = released;
      if (tick && edges - 1 >= ARMED_AT + 2 && !released) ticks_after_ready++;
      if (ticks_after_ready == 2) released = 1'b1;

      expect_that(EXC_AFTER_SEARCH, dut.exc === (edges > ARMED_AT), $sformatf("exc %b at edge %0d", dut.exc, edges));
      expect_that(READY_RELEASE, ready === (edges >= ARMED_AT + 2) && dut.u_control.ready === ready,
                  $sformatf("ready %b/%b at edge %0d", dut.u_control.ready, ready, edges));
      expect_that(LOWPASS_RELEASE, dut.rst_lp === (edges < ARMED_AT + 2), $sformatf("rst_lp %b at edge %0d", dut.rst_lp, edges));
      expect_that(HIGHPASS_RELEASE, dut.rst_hp === !released,
                  $sformatf("rst_hp %b at edge %0d, %0d ticks after ready", dut.rst_hp, edges, ticks_after_ready));
      // The hold's first update after pd can come a cycle late, when pd falls with clk_s low.
      if (edges >= 2 && !released_before)
        expect_that(IOUT_AT_REST, $abs(iout - dut.IOUT_REST_A) <= IOUT_TOLERANCE_A,
                    $sformatf("iout %0.6g A at edge %0d with the high-pass in reset", iout, edges));

      // calibration
      if (CAL_EN) begin
        expect_that(CAL_WINDOW, dut.cal === (edges >= FIRST_TRIAL - 1 && edges < LAST_DECISION),
                    $sformatf("cal %b at edge %0d", dut.cal, edges));
        if (edges <= FIRST_TRIAL) expect_that(SAR_START, dut.trim === 6'd32, $sformatf("trim %0d at edge %0d", dut.trim, edges));
        if (edges == LAST_DECISION) begin
          armed_trim = dut.trim;
          expect_that(SAR_CODE, dut.trim === expected_code,
                      $sformatf("code %0d for %0.3f fF, nearest %0d", dut.trim, offset_ff, expected_code));
        end
        if (edges > LAST_DECISION)
          expect_that(TRIM_HELD, dut.trim === armed_trim, $sformatf("trim %0d after the search ended on %0d", dut.trim, armed_trim));
      end else begin
        expect_that(CAL_STAYS_LOW, dut.cal === 1'b0, $sformatf("cal %b at edge %0d", dut.cal, edges));
        expect_that(TRIM_AT_ZERO, dut.trim === 6'd32, $sformatf("trim %0d at edge %0d", dut.trim, edges));
      end

      // high-pass tick
      expect_that(CR_AFTER_TICK, dut.cr === (tick && released_before),
                  $sformatf("cr %b at edge %0d, tick %b, released %b", dut.cr, edges, tick, released_before));
      expect_that(CR_ONE_CYCLE, !(dut.cr && cr_last), $sformatf("cr high for a second cycle at edge %0d", edges));
      expect_that(CR_IN_RESET, !(dut.cr && rst_hp_last), $sformatf("cr %b after an edge with rst_hp %b", dut.cr, rst_hp_last));
    end
    cr_last = dut.cr;
    rst_hp_last = dut.rst_hp;
  end

  // FALLING EDGES
  // Excitation starts at the falling edge after the rising edge that arms it.
  always @(negedge clk_s) begin
    bit held;
    held = pd || dut.por;
    #1;
    if (held) begin
      if (pd) expect_that(RESET_UNDER_PD, at_reset_values(), outputs());
    end else begin
      expect_that(EXC_AFTER_SEARCH, dut.exc === (edges >= ARMED_AT), $sformatf("exc %b after edge %0d", dut.exc, edges));
    end
  end

  always @(posedge pd) begin
    #1000;
    expect_that(RESET_UNDER_PD, at_reset_values(), outputs());
  end

  // BLEEDS
  // Each whole clk_hp period after the release must hold exactly one bleed.
  int bleeds = 0;
  bit period_open = 1'b0;

  always @(posedge dut.s2) if (dut.cr && !(dut.rst_hp || dut.pd)) bleeds++;

  always @(posedge clk_hp) begin
    if (period_open) expect_that(BLEEDS_PER_PERIOD, bleeds == 1, $sformatf("%0d bleeds in one clk_hp period", bleeds));
    period_open = released && !pd;
    bleeds = 0;
  end

  always @(posedge pd) period_open = 1'b0;

  // SUMMARY
  // A check that applies but was never evaluated fails.
  initial begin
    int failed;
    int reported;
    repeat (STOP_CYCLES) @(posedge clk_s);
    #2;
    failed = 0;
    reported = 0;
    for (int i = 0; i < CHECKS; i++) begin
      if (!applies[i]) continue;
      $display("check %s %0d %0d", label(check_t'(i)), evaluations[i], misses[i]);
      reported++;
      if (misses[i] > 0 || evaluations[i] == 0) failed++;
    end
    $display("summary %0d %0d", reported, failed);
    $finish;
  end

endmodule
