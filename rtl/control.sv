// Wake-up sequencer, offset-trim SAR and high-pass tick of the canal processor.

`timescale 1ns / 1ps

module control #(
    parameter logic KEEP = 1'b1  // cmp level that keeps a trial bit
) (
    input  logic       clk,
    input  logic       rst,
    input  logic       cal_en,
    input  logic       clk_hp,
    input  logic       cmp,
    input  logic       strb,
    output logic       ready,
    output logic       exc,
    output logic       cal,
    output logic       rst_lp,
    output logic       rst_hp,
    output logic       cr,
    output logic [5:0] trim
);

  localparam logic [5:0] ZERO_CODE = 6'd32;
  localparam logic [3:0] SETTLED = 4'd3;  // first trial at the 4th edge after reset
  localparam logic [3:0] LAST_STEP = 4'd15;
  localparam logic [1:0] FILTER_WAIT = 2'd2;  // edges from excitation to the low-pass release
  localparam logic [1:0] HP_TICKS = 2'd2;  // clk_hp ticks from ready to the high-pass release

  logic [3:0] step;
  logic [5:0] probe;  // one-hot, the bit under trial
  logic       decision;
  logic       excite;
  logic       excite_late;
  logic [1:0] wait_count;
  logic [1:0] hp_sync;
  logic       hp_last;
  logic       tick;
  logic [1:0] tick_count;

  // DECISION
  // The comparator's SR latch holds its decision once the strobe has fallen, so it is
  // taken there and not at the next clk edge.
  always_ff @(negedge strb or posedge rst) begin
    if (rst) decision <= 1'b0;
    else decision <= cmp;
  end

  // WAKE-UP AND SAR
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      step       <= '0;
      probe      <= '0;
      trim       <= ZERO_CODE;
      cal        <= 1'b0;
      excite     <= 1'b0;
      wait_count <= '0;
      ready      <= 1'b0;
      rst_lp     <= 1'b1;
    end else begin
      if (step != LAST_STEP) step <= step + 4'd1;

      // The half unit is driven in antiphase, so its first transfer comes one cycle after it
      // is enabled. cal therefore rises one cycle ahead of the first trial.
      if (step == SETTLED - 4'd1 && cal_en) cal <= 1'b1;

      if (step == SETTLED && !excite && probe == '0) begin
        if (cal_en) begin
          probe <= 6'b100000;
          trim  <= 6'b100000;
        end else begin
          excite <= 1'b1;
        end
      end else if (cal && probe != '0 && step[0]) begin
        // Decision of the previous trial, then the next trial bit.
        trim  <= ((decision == KEEP) ? trim : (trim & ~probe)) | (probe >> 1);
        probe <= probe >> 1;
        if (probe[0]) begin
          cal    <= 1'b0;
          excite <= 1'b1;
        end
      end

      // The gain stage has taken its first whole transfer FILTER_WAIT edges after
      // excitation is armed. Only then does the low-pass start and ready rise.
      if (excite && !ready) begin
        wait_count <= wait_count + 2'd1;
        if (wait_count == FILTER_WAIT - 2'd1) begin
          ready  <= 1'b1;
          rst_lp <= 1'b0;
        end
      end
    end
  end

  // EXCITATION
  // Armed at a rising edge and started at the falling edge after it, so that the plate
  // driven in s2 goes to its reset position before the first transfer. The first
  // transfer then moves both plates.
  // excite gates the falling-edge register, because a reset that is already high when the
  // cosimulation starts reaches that register only after pd has fallen.
  always_ff @(negedge clk or posedge rst) begin
    if (rst) excite_late <= 1'b0;
    else excite_late <= excite;
  end

  assign exc = excite_late && excite;

  // HIGH-PASS TICK AND RELEASE
  // The high-pass stays in reset, the hold following it, until the second tick after
  // ready, so that C1 takes up the low-pass's settled level.
  assign tick = hp_sync[1] && !hp_last;

  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      hp_sync    <= '0;
      hp_last    <= 1'b0;
      cr         <= 1'b0;
      tick_count <= '0;
      rst_hp     <= 1'b1;
    end else begin
      hp_sync <= {hp_sync[0], clk_hp};
      hp_last <= hp_sync[1];
      cr      <= tick && !rst_hp;
      if (tick && ready && rst_hp) begin
        tick_count <= tick_count + 2'd1;
        if (tick_count == HP_TICKS - 2'd1) rst_hp <= 1'b0;
      end
    end
  end

endmodule
