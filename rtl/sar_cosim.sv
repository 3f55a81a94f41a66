// ==============================================================================
// sar_cosim.sv  Search logic wrapper for ngspice d_cosim
// ==============================================================================

`timescale 1ns / 1ps

module sar_cosim (
  input  logic [3:0]  pins_in,
  output logic [10:0] pins_out
);

  localparam logic [5:0] RESET_CODE = 6'd20;

  logic [5:0] code;
  logic       chop;
  logic       strobe_en;
  logic       done;
  logic       cal_fail;
  logic       bw_q;

  sar core (
    .clk       (pins_in[0]),
    .rst_n     (pins_in[1]),
    .cmp       (pins_in[2]),
    .bw        (pins_in[3]),
    .code      (code),
    .chop      (chop),
    .strobe_en (strobe_en),
    .done      (done),
    .cal_fail  (cal_fail),
    .bw_q      (bw_q)
  );

  // d_cosim holds every output at 0 until its first time step, so the reset
  // code crosses inverted and the bridges of code4 and code2 invert it back.
  // The other outputs reset to 0 and cross as they are.
  assign pins_out = {code ^ RESET_CODE, chop, strobe_en, done, cal_fail, bw_q};

endmodule
