// ==============================================================================
// sar.sv  Two-pass successive-approximation calibration search
// ==============================================================================

`timescale 1ns / 1ps

// Twelve cycles a bit let the hold voltage settle to about 0.4% of a trial
// step. Eight cycles left half an LSB, enough to flip a decision.
module sar #(
  parameter int CYCLES_PER_BIT = 12
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bw,
  input  logic       cmp,
  output logic [5:0] code,
  output logic       chop,
  output logic       strobe_en,
  output logic       done,
  output logic       cal_fail,
  output logic       bw_q
);

  localparam logic [5:0] RESET_CODE  = 6'd20;
  localparam logic [5:0] FIRST_TRIAL = 6'b100000;
  // MAX_SPREAD is |mean| + 4.5 sd of code_a - code_b from the comparator's and
  // the replica's offsets over 30 seeds at typical (make offsets), plus one code
  // for the passes' quantisation, rounded up (Recorded runs, Secs. 29 and 35). A stuck
  // comparator rails a pass and is flagged by railed.
  localparam int         MAX_SPREAD  = 25;
  localparam int         COUNT_BITS  = (CYCLES_PER_BIT > 2) ? $clog2(CYCLES_PER_BIT) : 1;

  localparam logic [COUNT_BITS-1:0] LAST_CYCLE   = COUNT_BITS'(CYCLES_PER_BIT - 1);
  localparam logic [COUNT_BITS-1:0] STROBE_CYCLE = COUNT_BITS'(CYCLES_PER_BIT - 2);

  typedef enum logic [1:0] {IDLE, SEARCH, AVERAGE, FINISHED} state_t;

  if (CYCLES_PER_BIT < 2) begin : check_cycles
    $error("CYCLES_PER_BIT must be at least 2");
  end

  // ------------------------------------------------------------------------------
  // Reset synchroniser
  // ------------------------------------------------------------------------------
  logic [1:0] sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign core_rst_n = sync[1];

  // ------------------------------------------------------------------------------
  // Bandwidth mode
  // ------------------------------------------------------------------------------
  // bw_q loads bw only while the synchroniser holds the core in reset, so the
  // edge that releases the core takes the last sample and a new mode needs a
  // new reset. The load one edge earlier may meet a late release of rst_n and
  // is overwritten a cycle later.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)           bw_q <= 1'b0;
    else if (!core_rst_n) bw_q <= bw;

  // ------------------------------------------------------------------------------
  // Decision and average
  // ------------------------------------------------------------------------------
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic [5:0]            trial;
  logic [5:0]            code_a;
  logic                  decide;
  logic                  clear;
  logic [5:0]            kept;
  logic [6:0]            sum;
  logic [5:0]            spread;
  logic                  railed;

  assign decide = (state == SEARCH) && (count == LAST_CYCLE);

  // The chopper swaps the reference in pass B, so the sense of cmp flips with chop.
  assign clear = cmp ^ chop;
  assign kept  = clear ? (code & ~trial) : code;

  // code holds pass B's result while in AVERAGE
  assign sum    = {1'b0, code_a} + {1'b0, code} + 7'd1;
  assign spread = (code_a > code) ? code_a - code : code - code_a;
  assign railed = (code_a == 6'd0) || (code_a == 6'd63) || (code == 6'd0) || (code == 6'd63);

  // ------------------------------------------------------------------------------
  // Search sequence
  // ------------------------------------------------------------------------------
  // cmp is latched by the comparator at the falling edge half a cycle before it
  // is read here, so it is sampled without a synchroniser.
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      state     <= IDLE;
      count     <= '0;
      trial     <= '0;
      code_a    <= '0;
      code      <= RESET_CODE;
      chop      <= 1'b0;
      strobe_en <= 1'b0;
      done      <= 1'b0;
      cal_fail  <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state <= SEARCH;
          count <= '0;
          trial <= FIRST_TRIAL;
          code  <= FIRST_TRIAL;
        end

        SEARCH: begin
          count     <= decide ? '0 : count + 1'b1;
          strobe_en <= (count == STROBE_CYCLE);

          if (decide) begin
            if (!trial[0]) begin
              trial <= trial >> 1;
              code  <= kept | (trial >> 1);
            end else if (!chop) begin
              code_a <= kept;
              trial  <= FIRST_TRIAL;
              code   <= FIRST_TRIAL;
              chop   <= 1'b1;
            end else begin
              code  <= kept;
              chop  <= 1'b0;
              state <= AVERAGE;
            end
          end
        end

        AVERAGE: begin
          code     <= sum[6:1];
          done     <= 1'b1;
          cal_fail <= railed || (spread > 6'(MAX_SPREAD));
          state    <= FINISHED;
        end

        default: ;
      endcase
    end

endmodule
