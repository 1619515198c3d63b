// ---------------------------------------------------------------------------
//  tb_test_mode.sv   forced code and test enables
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_test_mode;

  localparam int FORCE_LIMIT = 4;

  logic       clk_ref = 1'b0, rst_n = 1'b0, div8 = 1'b0;
  logic       cal_start = 1'b0, test_mode = 1'b0;
  logic [4:0] test_code = 5'd0;
  logic [4:0] code;
  logic       cal_done, count_valid, atest_en, ctest_en;
  logic [9:0] count;

  int         checks = 0, failures = 0;

  vt_ctrl dut (
    .clk_ref, .rst_n, .div8, .cal_start, .target(10'd300), .short_window(1'b1),
    .test_mode, .test_code, .code, .cal_done, .count, .count_valid, .atest_en, .ctest_en
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL tb_test_mode: %s", what);
    end
  endtask

  // Unknown output bits
  `include "unknown_outputs.svh"

  // Reference and a fixed 2.6 GHz oscillator
  always #12.5 clk_ref = ~clk_ref;
  always #1.538 div8 = ~div8;

  task automatic expect_outputs(input logic [4:0] expected, input bit enables, input string what);
    check(code === expected && atest_en === enables && ctest_en === enables,
          $sformatf("%s: code %0d atest_en %b ctest_en %b, expected %0d and %b",
                    what, code, atest_en, ctest_en, expected, enables));
  endtask

  // Enter test mode off the clock edge and allow the synchroniser
  task automatic enter(input logic [4:0] forced);
    #7.3 test_code = forced;
    test_mode = 1'b1;
    repeat (FORCE_LIMIT) @(posedge clk_ref);
    #1 expect_outputs(forced, 1'b1, $sformatf("test code %0d", forced));
  endtask

  task automatic leave(input logic [4:0] expected);
    #5.9 test_mode = 1'b0;
    repeat (FORCE_LIMIT) @(posedge clk_ref);
    #1 expect_outputs(expected, 1'b0, "after test mode");
  endtask

  logic [4:0] calibrated;

  initial begin
    #60 rst_n = 1'b1;
    repeat (5) @(posedge clk_ref);
    #1 expect_outputs(5'd16, 1'b0, "after reset");

    // Forced codes and release
    enter(5'd0);
    enter(5'd31);
    enter(5'd21);
    enter(5'd10);
    leave(5'd16);

    // Forcing holds through a search and releases to its result
    #3 cal_start = 1'b1;
    repeat (3) @(posedge clk_ref);
    cal_start = 1'b0;
    enter(5'd5);
    repeat (50) @(posedge clk_ref);
    #1 expect_outputs(5'd5, 1'b1, "during a search");
    while (!cal_done) @(posedge clk_ref);
    #1 expect_outputs(5'd5, 1'b1, "after a search");
    calibrated = dut.search_code;
    check(calibrated == 5'd31, $sformatf("search for 3 GHz at a fixed 2.6 GHz chose %0d, not 31", calibrated));
    leave(calibrated);
    enter(5'd1);
    leave(calibrated);

    // Count keeps running in test mode
    enter(5'd7);
    repeat (2) begin
      @(posedge clk_ref);
      while (!count_valid) @(posedge clk_ref);
    end
    check(count == 65 || count == 66, $sformatf("test mode count %0d, not 65 or 66", count));

    $display("RESULT tb_test_mode checks %0d failures %0d unknown %0d", checks, failures,
             $countones(unknown_mask));
    $finish;
  end

endmodule
