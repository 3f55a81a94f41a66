// ==============================================================================
// sar_cosim.sv  Search logic wrapper for ngspice d_cosim
// ==============================================================================

`timescale 1ns / 1ps

module sar_cosim (
  input  logic [2:0]  pins_in,
  output logic [9:0]  pins_out
);

  localparam logic [5:0] RESET_CODE = 6'd20;

  logic [5:0] code;
  logic       chop;
  logic       strobe_en;
  logic       done;
  logic       cal_fail;

  sar core (
    .clk       (pins_in[0]),
    .rst_n     (pins_in[1]),
    .cmp       (pins_in[2]),
    .code      (code),
    .chop      (chop),
    .strobe_en (strobe_en),
    .done      (done),
    .cal_fail  (cal_fail)
  );

  // d_cosim holds every output at 0 until its first time step, so the reset
  // code crosses inverted and the bridges of code4 and code2 invert it back.
  assign pins_out = {code ^ RESET_CODE, chop, strobe_en, done, cal_fail};

endmodule
