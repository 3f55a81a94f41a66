// ==============================================================================
// sar_reset_tb.sv  Unknown outputs of the search logic around reset
// ==============================================================================

`timescale 1ns / 1ps

module sar_reset_tb;

  localparam int  CYCLES_PER_BIT = 12;
  localparam int  RUN_EDGES      = 2 * 6 * CYCLES_PER_BIT + 8;
  localparam real HALF_PERIOD    = 125.0;
  localparam real TARGET         = 25.3;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       bw    = 1'bx;
  logic       cmp   = 1'b0;
  logic [5:0] code;
  logic       chop;
  logic       strobe_en;
  logic       done;
  logic       cal_fail;
  logic       bw_q;

  bit watching        = 1'b0;
  bit comparator_on   = 1'b0;
  int unknown_outputs = 0;

  sar #(.CYCLES_PER_BIT(CYCLES_PER_BIT)) dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // ------------------------------------------------------------------------------
  // Comparator model and sampling
  // ------------------------------------------------------------------------------
  always @(negedge clk)
    if (comparator_on && strobe_en)
      cmp <= chop ? !(code > TARGET) : (code > TARGET);

  task automatic sample();
    logic [10:0] outputs;
    outputs = {code, chop, strobe_en, done, cal_fail, bw_q};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
  endtask

  always @(clk)
    if (watching) #1 sample();

  task automatic assert_reset();
    @(posedge clk);
    #60 rst_n = 1'b0;
    #1 sample();
    watching = 1'b1;
  endtask

  task automatic release_reset();
    @(posedge clk);
    #80 rst_n = 1'b1;
  endtask

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------
  initial begin
    // flops start unknown and are not counted until the first reset
    repeat (2) @(posedge clk);

    // reset with cmp driven, then with cmp unknown, and bw unknown until just
    // before the release
    assert_reset();
    repeat (4) @(negedge clk) cmp = ~cmp;
    cmp = 1'bx;
    repeat (3) @(posedge clk);
    @(negedge clk) bw = 1'b1;
    @(posedge clk);

    // The comparator output stays unknown until its first strobe. bw is
    // sampled by then and may float.
    release_reset();
    @(posedge strobe_en);
    comparator_on = 1'b1;
    bw = 1'bx;
    repeat (RUN_EDGES) @(posedge clk);

    // reset after done with cmp and bw unknown, again during pass A, then a
    // full run
    assert_reset();
    comparator_on = 1'b0;
    cmp = 1'bx;
    repeat (2) @(posedge clk);
    @(negedge clk) bw = 1'b0;
    @(posedge clk);
    release_reset();
    @(posedge strobe_en);
    comparator_on = 1'b1;
    bw = 1'bx;
    repeat (20) @(posedge clk);
    assert_reset();
    repeat (2) @(posedge clk);
    @(negedge clk) bw = 1'b1;
    @(posedge clk);
    release_reset();
    repeat (RUN_EDGES) @(posedge clk);

    watching = 1'b0;
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
