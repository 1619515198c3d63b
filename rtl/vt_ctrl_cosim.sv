// ---------------------------------------------------------------------------
//  vt_ctrl_cosim.sv   vt_ctrl on one input and one output vector
// ---------------------------------------------------------------------------

`timescale 1ps/1ps

// The d_cosim shim maps the first bit of each vector to its MSB, so the
// SPICE pin lists read in the order of the concatenations below.
module vt_ctrl_cosim (
  input  logic [20:0] pins_in,
  output logic [18:0] pins_out
);

  logic       clk_ref, rst_n, div8, cal_start, short_window, test_mode;
  logic [9:0] target;
  logic [4:0] test_code;
  logic [4:0] code;
  logic       cal_done, count_valid, atest_en, ctest_en;
  logic [9:0] count;

  assign {clk_ref, rst_n, div8, cal_start, target, short_window, test_mode, test_code} = pins_in;
  assign pins_out = {code, cal_done, count, count_valid, atest_en, ctest_en};

  vt_ctrl ctrl (
    .clk_ref, .rst_n, .div8, .cal_start, .target, .short_window, .test_mode, .test_code,
    .code, .cal_done, .count, .count_valid, .atest_en, .ctest_en
  );

endmodule
