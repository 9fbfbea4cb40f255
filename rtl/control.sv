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

  logic [3:0] step;
  logic [5:0] probe;  // one-hot, the bit under trial
  logic [1:0] hp_sync;
  logic       hp_last;

  // WAKE-UP AND SAR
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      step   <= '0;
      probe  <= '0;
      trim   <= ZERO_CODE;
      cal    <= 1'b0;
      exc    <= 1'b0;
      ready  <= 1'b0;
      rst_lp <= 1'b1;
      rst_hp <= 1'b1;
    end else begin
      if (step != LAST_STEP) step <= step + 4'd1;

      // The half unit is driven in antiphase, so its first transfer comes one cycle after it
      // is enabled. cal therefore rises one cycle ahead of the first trial.
      if (step == SETTLED - 4'd1 && cal_en) cal <= 1'b1;

      if (step == SETTLED && !ready && probe == '0) begin
        if (cal_en) begin
          probe <= 6'b100000;
          trim  <= 6'b100000;
        end else begin
          exc    <= 1'b1;
          ready  <= 1'b1;
          rst_lp <= 1'b0;
          rst_hp <= 1'b0;
        end
      end else if (cal && probe != '0 && step[0]) begin
        // Decision of the previous trial, then the next trial bit.
        trim  <= ((cmp == KEEP) ? trim : (trim & ~probe)) | (probe >> 1);
        probe <= probe >> 1;
        if (probe[0]) begin
          cal    <= 1'b0;
          exc    <= 1'b1;
          ready  <= 1'b1;
          rst_lp <= 1'b0;
          rst_hp <= 1'b0;
        end
      end
    end
  end

  // HIGH-PASS TICK
  always_ff @(posedge clk or posedge rst) begin
    if (rst) begin
      hp_sync <= '0;
      hp_last <= 1'b0;
      cr      <= 1'b0;
    end else begin
      hp_sync <= {hp_sync[0], clk_hp};
      hp_last <= hp_sync[1];
      cr      <= hp_sync[1] && !hp_last && !rst_hp;
    end
  end

endmodule
