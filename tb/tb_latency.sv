// ---------------------------------------------------------------------------
//  tb_latency.sv   test mode and reset latency at clock offsets
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_latency;

  localparam logic [4:0] RESET_CODE  = 5'd16;
  localparam logic [4:0] FORCED_CODE = 5'd9;
  localparam int         EDGES_SEEN  = 8;

  // Output edge counted from the first reference edge that samples the input
  localparam int TEST_MODE_EDGE = 3;
  localparam int RELEASE_EDGE   = 5;

  typedef enum int {EARLY, JUST_BEFORE, AT_EDGE, JUST_AFTER, MID_CYCLE} offset_t;

  localparam int OFFSETS = 5;

  logic       clk_ref = 1'b0, rst_n = 1'b0, div8 = 1'b0;
  logic       test_mode = 1'b0;
  logic [4:0] code;
  logic       cal_done, count_valid, atest_en, ctest_en;
  logic [9:0] count;

  int         checks = 0, failures = 0;
  int         code_changes, atest_changes, ctest_changes;
  realtime    code_time, atest_time, ctest_time;
  realtime    edge_time [EDGES_SEEN + 1];
  string      stimulus;

  vt_ctrl dut (
    .clk_ref, .rst_n, .div8, .cal_start(1'b0), .target(10'd300), .short_window(1'b1),
    .test_mode, .test_code(FORCED_CODE), .code, .cal_done, .count, .count_valid,
    .atest_en, .ctest_en
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL tb_latency: %s", what);
    end
  endtask

  // Unknown output bits
  `include "unknown_outputs.svh"

  // Reference and a fixed 2.6 GHz oscillator
  always #12.5 clk_ref = ~clk_ref;
  always #1.538 div8 = ~div8;

  // Output changes
  always @(code)     begin code_changes++;  code_time  = $realtime; end
  always @(atest_en) begin atest_changes++; atest_time = $realtime; end
  always @(ctest_en) begin ctest_changes++; ctest_time = $realtime; end

  function automatic string offset_name(input offset_t offset);
    case (offset)
      EARLY:       return "3 ns before an edge";
      JUST_BEFORE: return "10 ps before an edge";
      AT_EDGE:     return "on an edge";
      JUST_AFTER:  return "10 ps after an edge";
      default:     return "mid-cycle";
    endcase
  endfunction

  // Edge 0 is the stimulus itself, edge 1 the first edge that samples it
  function automatic int edge_of(input realtime when);
    for (int k = 0; k <= EDGES_SEEN; k++)
      if (when == edge_time[k]) return k;
    return -1;
  endfunction

  // Drive one input at an offset and record the next edges
  // On an edge the input is driven with a nonblocking assignment, as a flop
  // on clk_ref would drive it, so that edge still samples the old level.
  task automatic drive(input offset_t offset, input bit on_reset, input logic value);
    @(posedge clk_ref);
    case (offset)
      EARLY:       #22.0;
      JUST_BEFORE: #24.99;
      JUST_AFTER:  #0.01;
      MID_CYCLE:   #12.5;
      default: ;
    endcase

    code_changes  = 0;
    atest_changes = 0;
    ctest_changes = 0;
    if (on_reset) stimulus = value ? "rst_n rising" : "rst_n falling";
    else          stimulus = value ? "test_mode rising" : "test_mode falling";
    stimulus = {stimulus, " ", offset_name(offset)};
    if (offset == AT_EDGE) begin
      if (on_reset) rst_n     <= value;
      else          test_mode <= value;
    end else begin
      if (on_reset) rst_n     = value;
      else          test_mode = value;
    end

    edge_time[0] = $realtime;
    for (int k = 1; k <= EDGES_SEEN; k++) begin
      @(posedge clk_ref);
      edge_time[k] = $realtime;
    end
    #1;
  endtask

  // Every output changes once, on the expected edge, to the expected value
  task automatic expect_edge(input int expected_edge, input logic [4:0] expected_code,
                             input bit enables);
    string seen;
    seen = $sformatf("code %0d on edge %0d, atest_en %0d on edge %0d, ctest_en %0d on edge %0d",
                     code_changes, edge_of(code_time), atest_changes, edge_of(atest_time),
                     ctest_changes, edge_of(ctest_time));
    check(code_changes == 1 && atest_changes == 1 && ctest_changes == 1,
          $sformatf("%s: changes of %s, expected one each", stimulus, seen));
    check(edge_of(code_time) == expected_edge && edge_of(atest_time) == expected_edge &&
          edge_of(ctest_time) == expected_edge,
          $sformatf("%s: changes of %s, expected edge %0d", stimulus, seen, expected_edge));
    check(code === expected_code && atest_en === enables && ctest_en === enables,
          $sformatf("%s: code %0d atest_en %b ctest_en %b, expected %0d and %b",
                    stimulus, code, atest_en, ctest_en, expected_code, enables));
  endtask

  task automatic expect_still;
    check(code_changes == 0 && atest_changes == 0 && ctest_changes == 0 &&
          code === RESET_CODE && atest_en === 1'b0 && ctest_en === 1'b0,
          $sformatf("%s with test_mode low: %0d, %0d and %0d changes, code %0d atest_en %b ctest_en %b",
                    stimulus, code_changes, atest_changes, ctest_changes, code, atest_en, ctest_en));
  endtask

  initial begin
    #60.3 rst_n = 1'b1;
    repeat (10) @(posedge clk_ref);

    // test_mode in and out
    for (int offset = 0; offset < OFFSETS; offset++) begin
      drive(offset_t'(offset), 1'b0, 1'b1);
      expect_edge(TEST_MODE_EDGE, FORCED_CODE, 1'b1);
      drive(offset_t'(offset), 1'b0, 1'b0);
      expect_edge(TEST_MODE_EDGE, RESET_CODE, 1'b0);
    end

    // Reset asserted and released with test_mode held high
    // The assertion is asynchronous, so the outputs change with rst_n itself.
    test_mode = 1'b1;
    repeat (5) @(posedge clk_ref);
    for (int offset = 0; offset < OFFSETS; offset++) begin
      drive(offset_t'(offset), 1'b1, 1'b0);
      expect_edge(0, RESET_CODE, 1'b0);
      drive(offset_t'(offset), 1'b1, 1'b1);
      expect_edge(RELEASE_EDGE, FORCED_CODE, 1'b1);
    end

    // Reset with test_mode low leaves the outputs still
    #3.7 test_mode = 1'b0;
    repeat (5) @(posedge clk_ref);
    for (int offset = 0; offset < OFFSETS; offset++) begin
      drive(offset_t'(offset), 1'b1, 1'b0);
      expect_still();
      drive(offset_t'(offset), 1'b1, 1'b1);
      expect_still();
    end

    $display("tb_latency: %0d offsets, outputs expected on edge %0d after test_mode and edge %0d after a reset release",
             OFFSETS, TEST_MODE_EDGE, RELEASE_EDGE);
    $display("RESULT tb_latency checks %0d failures %0d unknown %0d", checks, failures,
             $countones(unknown_mask));
    $finish;
  end

endmodule
