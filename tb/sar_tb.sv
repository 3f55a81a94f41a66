// ==============================================================================
// sar_tb.sv  Self-checking testbench of the calibration search
// ==============================================================================

`timescale 1ns / 1ps

module sar_tb #(
  parameter int CYCLES_PER_BIT = 12
);

  localparam int  PASS_CYCLES    = 6 * CYCLES_PER_BIT;
  localparam int  SEARCH_CYCLES  = 2 * PASS_CYCLES;
  localparam int  FIRST_EDGE     = 3;
  localparam int  DONE_EDGE      = FIRST_EDGE + SEARCH_CYCLES + 1;
  localparam int  HOLD_EDGES     = 8;
  localparam int  RESET_CODE     = 20;
  localparam int  FIRST_TRIAL    = 32;
  localparam int  BW_STRIDE      = 5;
  localparam real HALF_PERIOD    = 125.0;

  typedef enum {MODEL, STUCK_LOW, STUCK_HIGH} comparator_t;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       bw    = 1'b0;
  logic       cmp   = 1'b0;
  logic [5:0] code;
  logic       chop;
  logic       strobe_en;
  logic       done;
  logic       cal_fail;
  logic       bw_q;

  comparator_t kind      = MODEL;
  real         target    = 0.0;
  real         offset    = 0.0;
  int          failures  = 0;
  string       case_name = "power_up";
  bit          watching  = 1'b0;
  realtime     edge_time = 0.0;
  realtime     reset_time = 0.0;

  sar #(.CYCLES_PER_BIT(CYCLES_PER_BIT)) dut (.*);

  always #HALF_PERIOD clk = ~clk;

  // ------------------------------------------------------------------------------
  // Comparator model
  // ------------------------------------------------------------------------------
  // The offset enters the two passes with opposite signs because the chopper
  // swaps the reference but not the comparator.
  always @(negedge clk)
    if (strobe_en)
      case (kind)
        STUCK_LOW:  cmp <= 1'b0;
        STUCK_HIGH: cmp <= 1'b1;
        default:    cmp <= chop ? !(code > target - offset) : (code > target + offset);
      endcase

  // ------------------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------------------
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic check_reset(input string when);
    check(code === 6'(RESET_CODE),
          $sformatf("%s: code %0d, expected the reset code", when, code));
    check({chop, strobe_en, done, cal_fail, bw_q} === 5'b00000,
          $sformatf("%s: chop, strobe_en, done, cal_fail, bw_q = %b", when,
                    {chop, strobe_en, done, cal_fail, bw_q}));
  endtask

  // Every output is a flop, so it may move only at a rising edge or when reset
  // is asserted.
  always @(posedge clk) edge_time = $realtime;
  always @(negedge rst_n) reset_time = $realtime;

  always @(code, chop, strobe_en, done, cal_fail, bw_q)
    if (watching)
      check($realtime == edge_time || $realtime == reset_time,
            $sformatf("outputs moved between clock edges at %0t", $realtime));

  // Result of one pass, from the comparator model alone
  function automatic int pass_result(input real threshold);
    pass_result = 0;
    for (int value = 0; value < 64; value++)
      if (value <= threshold) pass_result = value;
  endfunction

  // ------------------------------------------------------------------------------
  // One calibration run
  // ------------------------------------------------------------------------------
  // bw is bw_first through the release and the first edge, then bw_last. With
  // bw_toggle set it flips every BW_STRIDE edges from the first trial on, which
  // bw_q and the search must ignore.
  task automatic run_case(input string       name,
                          input comparator_t kind_in,
                          input real         target_in,
                          input real         offset_in,
                          input int          expected_code,
                          input bit          expected_fail,
                          input real         release_delay,
                          input bit          bw_first  = 1'b0,
                          input bit          bw_last   = 1'b0,
                          input bit          bw_toggle = 1'b0);
    int         model_a;
    int         model_b;
    int         seen_a;
    int         seen_b;
    int         step;
    bit         in_search;
    logic [5:0] previous;
    logic       decision;

    case_name = name;
    kind      = kind_in;
    target    = target_in;
    offset    = offset_in;

    case (kind_in)
      STUCK_LOW:  begin model_a = 63; model_b = 0;  end
      STUCK_HIGH: begin model_a = 0;  model_b = 63; end
      default: begin
        model_a = pass_result(target_in + offset_in);
        model_b = pass_result(target_in - offset_in);
      end
    endcase
    seen_a = -1;
    seen_b = -1;

    check((model_a + model_b + 1) / 2 == expected_code,
          $sformatf("case table gives %0d, model gives %0d",
                    expected_code, (model_a + model_b + 1) / 2));

    // Reset
    @(posedge clk);
    #40;
    cmp   = (kind_in == STUCK_HIGH);
    bw    = bw_first;
    rst_n = 1'b0;
    #1 check_reset("asynchronous assert");
    repeat (3) begin
      @(posedge clk);
      #1 check_reset("held in reset");
    end

    @(posedge clk);
    #(release_delay);
    rst_n    = 1'b1;
    previous = code;

    // Search and hold
    for (int n = 1; n <= DONE_EDGE + HOLD_EDGES; n++) begin
      @(posedge clk);
      decision  = cmp;
      step      = n - FIRST_EDGE;
      in_search = (step >= 0) && (step < SEARCH_CYCLES);

      if (n == FIRST_EDGE + PASS_CYCLES)
        seen_a = decision ? (previous & 6'b111110) : previous;
      if (n == FIRST_EDGE + SEARCH_CYCLES)
        seen_b = decision ? previous : (previous & 6'b111110);

      #1;
      check(strobe_en === (in_search && (step % CYCLES_PER_BIT == CYCLES_PER_BIT - 1)),
            $sformatf("strobe_en = %b after edge %0d", strobe_en, n));
      check(chop === (step >= PASS_CYCLES && step < SEARCH_CYCLES),
            $sformatf("chop = %b after edge %0d", chop, n));
      check(done === (n >= DONE_EDGE),
            $sformatf("done = %b after edge %0d", done, n));
      check(cal_fail === (n >= DONE_EDGE && expected_fail),
            $sformatf("cal_fail = %b after edge %0d", cal_fail, n));
      check(bw_q === ((n == 1) ? bw_first : bw_last),
            $sformatf("bw_q = %b after edge %0d", bw_q, n));

      if (n < FIRST_EDGE)
        check(code === 6'(RESET_CODE),
              $sformatf("code %0d before the search, edge %0d", code, n));
      if (n == FIRST_EDGE)
        check(code === 6'(FIRST_TRIAL),
              $sformatf("first trial code %0d", code));
      if (code !== previous)
        check((step >= 0 && step <= SEARCH_CYCLES && step % CYCLES_PER_BIT == 0)
              || n == DONE_EDGE,
              $sformatf("code moved from %0d to %0d inside a bit, edge %0d",
                        previous, code, n));
      if (n >= DONE_EDGE)
        check(code === 6'(expected_code),
              $sformatf("final code %0d, expected %0d, edge %0d",
                        code, expected_code, n));

      previous = code;

      if (n == 1)
        bw = bw_last;
      if (bw_toggle && n >= FIRST_EDGE && n % BW_STRIDE == 0)
        bw = ~bw;
    end

    check(seen_a == model_a, $sformatf("pass A gave %0d, expected %0d", seen_a, model_a));
    check(seen_b == model_b, $sformatf("pass B gave %0d, expected %0d", seen_b, model_b));
  endtask

  // Starts a run and leaves it in the middle of pass B, so that the next case
  // asserts reset during the search.
  task automatic interrupted_run(input int edges);
    case_name = "interrupted";
    kind      = MODEL;
    target    = 44.6;
    offset    = 0.5;
    @(posedge clk);
    #40 rst_n = 1'b0;
    @(posedge clk);
    #90 rst_n = 1'b1;
    repeat (edges) @(posedge clk);
    #1 check(chop === 1'b1, "interrupted run is not in pass B");
  endtask

  // ------------------------------------------------------------------------------
  // Cases
  // ------------------------------------------------------------------------------
  initial begin
    @(posedge clk);
    #20 rst_n = 1'b0;
    #1 watching = 1'b1;

    //        name                     comparator  target  offset  code  fail  release  bw
    run_case("mid_target",             MODEL,      37.4,    0.0,    37,   0,    10.0);
    run_case("bw_toggled_low",         MODEL,      37.4,    0.0,    37,   0,    10.0,   0, 0, 1);
    run_case("bw_high_at_reset",       MODEL,      37.4,    0.0,    37,   0,    10.0,   1, 1, 0);
    run_case("bw_toggled_high",        MODEL,      37.4,    0.0,    37,   0,   230.0,   1, 1, 1);
    run_case("bw_rises_after_edge_1",  MODEL,      37.4,    0.0,    37,   0,    60.0,   0, 1, 0);
    run_case("bw_falls_after_edge_1",  MODEL,      37.4,    0.0,    37,   0,    60.0,   1, 0, 0);
    run_case("above_16",               MODEL,      16.3,    1.2,    16,   0,    60.0);
    run_case("just_above_16",          MODEL,      16.05,  -0.7,    16,   0,   124.0);
    run_case("above_32",               MODEL,      32.2,   -2.6,    32,   0,   126.0);
    run_case("above_48",               MODEL,      48.7,    3.9,    48,   0,   200.0);
    run_case("below_16",               MODEL,      15.7,    0.4,    16,   0,   249.0);
    run_case("reset_code_target",      MODEL,      20.0,    0.0,    20,   0,    33.0);
    run_case("spread_at_limit",        MODEL,      30.6,   12.5,    31,   0,    77.0);
    run_case("spread_over_limit",      MODEL,      30.4,  -13.0,    30,   1,    77.0);
    run_case("large_negative_offset",  MODEL,      40.2,   -7.3,    40,   0,   150.0);
    run_case("near_zero",              MODEL,       0.4,    0.2,     0,   1,    90.0);
    run_case("near_full_scale",        MODEL,      63.5,    0.0,    63,   1,    90.0);
    run_case("pass_a_at_zero",         MODEL,       1.2,   -1.0,     1,   1,   110.0);
    run_case("pass_b_at_full_scale",   MODEL,      62.0,   -1.5,    62,   1,   110.0);
    run_case("stuck_low",              STUCK_LOW,   0.0,    0.0,    32,   1,    45.0);
    run_case("stuck_high",             STUCK_HIGH,  0.0,    0.0,    32,   1,    45.0);
    interrupted_run(FIRST_EDGE + PASS_CYCLES + PASS_CYCLES / 2);
    run_case("after_interrupt",        MODEL,      25.9,   -1.4,    26,   0,   180.0);

    watching = 1'b0;
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
