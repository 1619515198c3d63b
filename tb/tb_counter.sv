// ---------------------------------------------------------------------------
//  tb_counter.sv   known-answer tests of the window counter
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_counter;

  localparam longint REF_PERIOD_FS = 25_000_000;
  localparam int     WINDOWS       = 3;

  logic       clk_ref = 1'b0, rst_n = 1'b0, div8 = 1'b0;
  logic       short_window = 1'b1;
  logic [4:0] code;
  logic       cal_done, count_valid, atest_en, ctest_en;
  logic [9:0] count;

  int         checks = 0, failures = 0;
  longint     half_fs = 12_500_000, phase_fs = 0;
  logic       div8_run = 1'b0;
  logic       valid_last = 1'b0;

  vt_ctrl dut (
    .clk_ref, .rst_n, .div8, .cal_start(1'b0), .target(10'd244), .short_window,
    .test_mode(1'b0), .test_code(5'd0), .code, .cal_done, .count, .count_valid,
    .atest_en, .ctest_en
  );

  // Unknown output bits
  `include "unknown_outputs.svh"

  // Clocks
  always #12.5 clk_ref = ~clk_ref;

  always @(posedge div8_run) begin
    #(phase_fs * 1.0e-6);
    while (div8_run) begin
      div8 = 1'b1;
      #(half_fs * 1.0e-6);
      div8 = 1'b0;
      #(half_fs * 1.0e-6);
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL tb_counter: %s", what);
    end
  endtask

  // count_valid is one reference cycle wide
  always @(posedge clk_ref) begin
    if (rst_n && valid_last && count_valid) check(0, "count_valid held for two cycles");
    valid_last <= count_valid;
  end

  task automatic wait_valid;
    do @(posedge clk_ref); while (!count_valid);
  endtask

  // One case: reset, start div8 at a phase, check a few windows
  task automatic run_case(input longint period_fs, input longint phase, input bit short,
                          inout int low_seen, inout int high_seen);
    longint window_fs, low, high;
    int     cycles, first_limit;

    window_fs = (short ? 8 : 32) * REF_PERIOD_FS;
    low       = window_fs / period_fs;
    high      = low + (window_fs % period_fs != 0);

    // Reset sync, short_window sync, gate, three div8 edges, ack sync and the sample
    first_limit = (short ? 8 : 32) + 9 + (3 * period_fs + REF_PERIOD_FS - 1) / REF_PERIOD_FS;

    rst_n        = 1'b0;
    div8_run     = 1'b0;
    #(2 * period_fs * 1.0e-6 + 30);
    short_window = short;
    half_fs      = period_fs / 2;
    phase_fs     = phase;
    @(posedge clk_ref);
    div8_run = 1'b1;
    #3.1 rst_n = 1'b1;

    cycles = 0;
    for (int window = 0; window < WINDOWS; window++) begin
      do begin
        @(posedge clk_ref);
        cycles++;
      end while (!count_valid && cycles < 400);
      if (window == 0)
        check(cycles <= first_limit,
              $sformatf("first count_valid %0d cycles after reset release, limit %0d",
                        cycles, first_limit));
      check(count_valid && (count == low || count == high),
            $sformatf("period %0d fs phase %0d fs %s window read %0d, expected %0d%s",
                      period_fs, phase, short ? "short" : "long", count, low,
                      high == low ? "" : $sformatf(" or %0d", high)));
      if (count == low)  low_seen++;
      if (count == high) high_seen++;
    end
  endtask

  // Frequencies and phases
  // A window whose fraction lies mid-way must read both neighbours
  task automatic sweep(input longint period_fs, input int phases);
    int     low_seen, high_seen;
    longint window_fs, fraction;

    for (int short = 0; short < 2; short++) begin
      low_seen  = 0;
      high_seen = 0;
      window_fs = (short ? 8 : 32) * REF_PERIOD_FS;
      fraction  = 100 * (window_fs % period_fs) / period_fs;
      for (int k = 0; k < phases; k++)
        run_case(period_fs, k * period_fs / phases + 7 * k, short, low_seen, high_seen);
      if (fraction >= 25 && fraction <= 75)
        check(low_seen > 0 && high_seen > 0,
              $sformatf("period %0d fs %s window never read both neighbours",
                        period_fs, short ? "short" : "long"));
      if (window_fs % period_fs == 0)
        $display("tb_counter: period %0d fs %s window, exactly %0d in %0d reads",
                 period_fs, short ? "short" : "long", window_fs / period_fs, low_seen);
      else
        $display("tb_counter: period %0d fs %s window, %.5f counts, %0d low and %0d high reads",
                 period_fs, short ? "short" : "long", real'(window_fs) / period_fs,
                 low_seen, high_seen);
    end
  endtask

  int low_seen, high_seen;
  realtime release_time;

  initial begin
    sweep(25_000_000, 8);   // 40 MHz, exactly 8 and 32
    sweep(2_500_000,  8);   // 400 MHz, exactly 80 and 320
    sweep(20_000_000, 6);   // 50 MHz, exactly 10 and 40
    sweep(3_278_688,  8);   // 305 MHz, 61.00001 and 244.00004
    sweep(3_289_474,  8);   // 304 MHz, 60.8 and 243.2
    sweep(3_478_260,  8);   // 287.5 MHz, band bottom
    sweep(3_076_924,  8);   // 325 MHz, band top
    sweep(3_305_786,  16);  // 302.5 MHz, 60.49998 and 241.99994
    sweep(3_252_032,  16);  // 307.5 MHz, 61.50001 and 246.00004
    sweep(12_345_678, 8);   // 81 MHz, 16.2
    sweep(2_631_578,  8);   // 380 MHz, 76.00003 and 304.00011
    sweep(1_250_000,  8);   // 800 MHz, exactly 160 and 640, upper half of the count range

    // Window length follows short_window without a reset
    low_seen  = 0;
    high_seen = 0;
    run_case(3_278_688, 1_000_000, 1, low_seen, high_seen);
    short_window = 1'b0;
    repeat (2) wait_valid();
    repeat (2) begin
      wait_valid();
      check(count == 244 || count == 245, $sformatf("long window after switch read %0d", count));
    end

    // Latency from reset release to the first count
    rst_n        = 1'b0;
    short_window = 1'b1;
    #100;
    @(posedge clk_ref);
    #3.1 rst_n = 1'b1;
    release_time = $realtime;
    @(posedge count_valid);
    $display("tb_counter: first count_valid %.1f ns after reset release at 305 MHz, short window",
             $realtime - release_time);

    $display("RESULT tb_counter checks %0d failures %0d unknown %0d", checks, failures,
             $countones(unknown_mask));
    $finish;
  end

endmodule
