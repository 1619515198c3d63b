// ---------------------------------------------------------------------------
//  tb_reset.sv   reset values and unknown outputs after reset
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_reset;

  localparam logic [18:0] RESET_VALUE = {5'd16, 1'b0, 10'd0, 1'b0, 1'b0, 1'b0};

  logic        clk_ref = 1'b0, rst_n = 1'b0, div8 = 1'b0;
  logic        clk_run = 1'b1, div8_run = 1'b1;
  logic        cal_start = 1'b0, short_window = 1'b1, test_mode = 1'b0;
  logic [4:0]  test_code = 5'd9;
  logic [4:0]  code;
  logic        cal_done, count_valid, atest_en, ctest_en;
  logic [9:0]  count;
  logic [18:0] outputs, unknown_mask = '0;
  logic        watching = 1'b0;

  int          checks = 0, failures = 0, unknown_outputs;

  vt_ctrl dut (
    .clk_ref, .rst_n, .div8, .cal_start, .target(10'd244), .short_window,
    .test_mode, .test_code, .code, .cal_done, .count, .count_valid, .atest_en, .ctest_en
  );

  assign outputs = {code, cal_done, count, count_valid, atest_en, ctest_en};

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL tb_reset: %s", what);
    end
  endtask

  // Clocks that can stop
  always #12.5 if (clk_run) clk_ref = ~clk_ref;
  always #1.64 if (div8_run) div8 = ~div8;

  // Unknown output bits, sampled mid-cycle and on every change
  task automatic sample(input string where);
    logic [18:0] unknown;
    unknown = '0;
    for (int i = 0; i < 19; i++) unknown[i] = outputs[i] === 1'bx || outputs[i] === 1'bz;
    if (unknown & ~unknown_mask)
      $display("FAIL tb_reset: unknown outputs %b %s at %.3f ns", unknown, where, $realtime);
    unknown_mask |= unknown;
  endtask

  always @(negedge clk_ref) if (watching) sample("mid-cycle");
  always @(outputs) if (watching) #0.001 sample("after a change");

  task automatic expect_reset(input string what);
    check(outputs === RESET_VALUE,
          $sformatf("%s: outputs %b, expected %b", what, outputs, RESET_VALUE));
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) @(posedge clk_ref);
  endtask

  initial begin
    // Reset with clocks running
    #60 watching = 1'b1;
    sample("in reset");
    expect_reset("in reset");
    #3.3 rst_n = 1'b1;
    run_cycles(120);
    check(count == 60 || count == 61, $sformatf("count %0d after reset, not 60 or 61", count));

    // Reset asserted between edges with the clocks stopped
    #4.1 clk_run = 1'b0;
    div8_run = 1'b0;
    #20 rst_n = 1'b0;
    #1 expect_reset("reset with clocks stopped");
    #30 clk_run = 1'b1;
    run_cycles(3);
    expect_reset("reset held with the reference running");

    // Dead div8 reads 0 and a search still finishes
    #7.7 rst_n = 1'b1;
    run_cycles(120);
    check(count === 10'd0, $sformatf("dead div8 read %0d, not 0", count));
    #2 cal_start = 1'b1;
    run_cycles(3);
    cal_start = 1'b0;
    run_cycles(700);
    check(cal_done === 1'b1 && code === 5'd31,
          $sformatf("search with dead div8: cal_done %b code %0d", cal_done, code));

    // Inputs active through reset
    rst_n     = 1'b0;
    div8_run  = 1'b1;
    cal_start = 1'b1;
    test_mode = 1'b1;
    run_cycles(4);
    expect_reset("reset with test_mode and cal_start high");
    #9.1 rst_n = 1'b1;
    run_cycles(10);
    check(code === test_code && atest_en === 1'b1 && ctest_en === 1'b1,
          "test mode held through reset");
    test_mode = 1'b0;
    run_cycles(400);
    cal_start = 1'b0;
    run_cycles(40);

    unknown_outputs = $countones(unknown_mask);
    $display("RESULT tb_reset checks %0d failures %0d unknown %0d", checks, failures, unknown_outputs);
    $finish;
  end

endmodule
