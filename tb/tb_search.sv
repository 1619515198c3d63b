// ---------------------------------------------------------------------------
//  tb_search.sv   band search against a behavioural oscillator table
// ---------------------------------------------------------------------------

`timescale 1ns/1fs

module tb_search;

  localparam longint WINDOW_FS    = 32 * 25_000_000;
  localparam int     RUNS_CLOSE   = 64;
  localparam int     TABLES       = 24;
  localparam int     SEARCH_LIMIT = 600;

  logic       clk_ref = 1'b0, rst_n = 1'b0, div8 = 1'b0;
  logic       cal_start = 1'b0, short_window = 1'b0;
  logic [9:0] target = 10'd244;
  logic [4:0] code, code_settled = 5'd16;
  logic       cal_done, count_valid, atest_en, ctest_en;
  logic [9:0] count;

  int         checks = 0, failures = 0, seed = 1;
  real        freq_mhz [32];
  longint     half_fs [32];
  longint     phase_fs = 0;
  logic       div8_run = 1'b0;
  logic       own_window = 1'b0;
  logic [4:0] window_code;
  int         search_cycles, longest_search = 0;
  int         model_bit, model_next, model_low, model_final = -1, last_count [32];
  bit         model_kept, model_neighbour;

  vt_ctrl dut (
    .clk_ref, .rst_n, .div8, .cal_start, .target, .short_window,
    .test_mode(1'b0), .test_code(5'd0), .code, .cal_done, .count, .count_valid,
    .atest_en, .ctest_en
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL tb_search: %s", what);
    end
  endtask

  task automatic wait_for_done(input string after);
    search_cycles = 0;
    while (!cal_done && search_cycles < SEARCH_LIMIT) begin
      @(posedge clk_ref);
      search_cycles++;
    end
    check(cal_done, $sformatf("no cal_done within %0d cycles of %s", SEARCH_LIMIT, after));
  endtask

  // Unknown output bits
  `include "unknown_outputs.svh"

  // Reference and oscillator
  always #12.5 clk_ref = ~clk_ref;

  // The tank settles 75 ns after a code change, inside the 4-cycle wait.
  always @(code) code_settled <= #75 code;

  always @(posedge div8_run) begin
    #(phase_fs * 1.0e-6);
    while (div8_run) begin
      div8 = 1'b1;
      #(half_fs[code_settled] * 1.0e-6);
      div8 = 1'b0;
      #(half_fs[code_settled] * 1.0e-6);
    end
  end

  // Search start as specified
  // cal_start passes a two-stage synchroniser that leaves reset two edges
  // after rst_n, and its rising edge starts the search on the next edge.
  logic [1:0] model_reset = '0;
  logic [2:0] model_cal   = '0;
  logic       model_start;

  always @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      model_reset <= '0;
      model_cal   <= '0;
    end else begin
      model_reset <= {model_reset[0], 1'b1};
      model_cal   <= model_reset[1] ? {model_cal[1:0], cal_start} : '0;
    end

  assign model_start = model_cal[1] & ~model_cal[2];

  // Every search window reads floor or ceil of its code's frequency, and
  // follows a reference model of the search fed with the same counts
  function automatic int distance(input int a, input int b);
    return a > b ? a - b : b - a;
  endfunction

  // A start takes priority over the search's own cycle, so a window request
  // or a count on that edge belongs to the search it ends and is dropped.
  always @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      own_window  <= 1'b0;
      model_final  = -1;
    end else if (model_start) begin
      own_window      <= 1'b0;
      model_bit        = 4;
      model_next       = 16;
      model_kept       = 0;
      model_neighbour  = 0;
      model_final      = -1;
      for (int c = 0; c < 32; c++) last_count[c] = -1;
    end else begin
      if (dut.search_start) begin
        own_window  <= 1'b1;
        window_code <= code;
        check(code == model_next,
              $sformatf("search window at code %0d, model expects %0d", code, model_next));
        check(!own_window, $sformatf("search window at code %0d while one is open", code));
        check(model_final < 0,
              $sformatf("search window at code %0d after the model's result", code));
      end
      if (count_valid && own_window) begin
        longint period_fs, low;
        int     trial;
        own_window <= 1'b0;
        period_fs = 2 * half_fs[window_code];
        low       = WINDOW_FS / period_fs;
        check(count == low || count == low + (WINDOW_FS % period_fs != 0),
              $sformatf("code %0d at %.1f MHz read %0d in a search window",
                        window_code, freq_mhz[window_code], count));

        last_count[window_code] = count;
        if (model_neighbour) begin
          model_final = distance(last_count[model_low + 1], target) <=
                        distance(last_count[model_low], target) ? model_low + 1 : model_low;
        end else begin
          trial = count < target ? window_code : window_code & ~(1 << model_bit);
          model_kept |= count < target;
          if (model_bit > 0) begin
            model_bit--;
            model_next = trial | (1 << model_bit);
          end else if (trial == 31) begin
            model_final = 31;
          end else begin
            model_low       = model_kept ? trial : 0;
            model_next      = model_kept ? trial + 1 : 0;
            model_neighbour = 1;
          end
        end
      end
    end

  // cal_done rises only on a result the model has reached, and falls
  // two edges after a start, with the search's finished flag
  logic       cal_done_last = 1'b0;
  logic [1:0] start_last    = '0;

  always @(posedge clk_ref) begin
    if (rst_n && cal_done && !cal_done_last)
      check(model_final >= 0, "cal_done rose before the search had its result");
    if (rst_n && cal_done_last && !cal_done)
      check(start_last[1], "cal_done fell other than two edges after a start");
    if (rst_n && cal_done_last && start_last[1])
      check(!cal_done, "cal_done still high two edges after a start");
    cal_done_last <= cal_done;
    start_last    <= {start_last[0], model_start};
  end

  // Tables
  task automatic set_half_periods;
    for (int c = 0; c < 32; c++) begin
      half_fs[c]  = longint'(4.0e9 / freq_mhz[c]);
      freq_mhz[c] = 4.0e9 / half_fs[c];
    end
  endtask

  function automatic real random_step;
    return 15.0 + 4.0 * ($unsigned($random(seed)) % 10001) / 10000.0;
  endfunction

  task automatic close_table(input int c);
    freq_mhz[c]     = 2431.2;
    freq_mhz[c + 1] = 2448.4;
    for (int k = c - 1; k >= 0; k--) freq_mhz[k] = freq_mhz[k + 1] - random_step();
    for (int k = c + 2; k < 32; k++) freq_mhz[k] = freq_mhz[k - 1] + random_step();
    set_half_periods();
  endtask

  task automatic random_table;
    freq_mhz[0] = 2150.0 + 150.0 * ($unsigned($random(seed)) % 1001) / 1000.0;
    for (int k = 1; k < 32; k++) freq_mhz[k] = freq_mhz[k - 1] + random_step();
    set_half_periods();
  endtask

  function automatic int best_code(input int counts);
    int best = 0;
    for (int c = 1; c < 32; c++)
      if ((freq_mhz[c] - 10.0 * counts) ** 2 < (freq_mhz[best] - 10.0 * counts) ** 2) best = c;
    return best;
  endfunction

  // One search from reset at a random window phase
  task automatic calibrate(input int counts, input bit restart, output int chosen);
    rst_n    = 1'b0;
    div8_run = 1'b0;
    target   = counts;
    #40;
    phase_fs = $unsigned($random(seed)) % (2 * half_fs[16]);
    @(posedge clk_ref);
    div8_run = 1'b1;
    #(($unsigned($random(seed)) % 25000) * 1.0e-3) rst_n = 1'b1;
    repeat ($unsigned($random(seed)) % 40 + 3) @(posedge clk_ref);

    #(($unsigned($random(seed)) % 25000) * 1.0e-3) cal_start = 1'b1;
    search_cycles = 0;
    repeat (4) @(posedge clk_ref);
    check(!cal_done, "cal_done high during a search");
    if (restart) begin
      repeat (90) @(posedge clk_ref);
      #7.7 cal_start = 1'b0;
      repeat (3) @(posedge clk_ref);
      #7.7 cal_start = 1'b1;
      repeat (4) @(posedge clk_ref);
      check(!cal_done, "cal_done high after a restart");
    end
    #7.7 cal_start = 1'b0;

    while (!cal_done && search_cycles < SEARCH_LIMIT) begin
      @(posedge clk_ref);
      search_cycles++;
    end
    check(cal_done, $sformatf("no cal_done within %0d cycles", SEARCH_LIMIT));
    if (search_cycles > longest_search) longest_search = search_cycles;
    chosen = code;
    check(chosen == model_final, $sformatf("search chose %0d, model %0d", chosen, model_final));

    repeat (100) @(posedge clk_ref);
    check(code == chosen && cal_done,
          $sformatf("code %0d and cal_done %b after the search chose %0d", code, cal_done, chosen));
  endtask

  // New search after a finished one, without a reset
  task automatic calibrate_again(output int chosen);
    #(($unsigned($random(seed)) % 25000) * 1.0e-3) cal_start = 1'b1;
    repeat (6) @(posedge clk_ref);
    check(!cal_done, "cal_done still high 6 cycles after a new cal_start");
    #7.7 cal_start = 1'b0;
    wait_for_done("a new cal_start");
    chosen = code;
    check(chosen == model_final, $sformatf("new search chose %0d, model %0d", chosen, model_final));
    repeat (100) @(posedge clk_ref);
  endtask

  // Restarts swept across a search's first count and its next request
  // Each delay counts reference edges from the first search window.
  int restarts_on_count = 0, restarts_on_request = 0;

  always @(posedge clk_ref)
    if (rst_n && model_start) begin
      restarts_on_count   += count_valid && own_window;
      restarts_on_request += dut.search_start;
    end

  task automatic restart_sweep(input int first_delay, input int last_delay);
    int chosen;

    random_table();
    for (int delay = first_delay; delay <= last_delay; delay++) begin
      rst_n        = 1'b0;
      div8_run     = 1'b0;
      target       = 244;
      short_window = 1'b0;
      #40;
      phase_fs = $unsigned($random(seed)) % (2 * half_fs[16]);
      @(posedge clk_ref);
      div8_run = 1'b1;
      #3.3 rst_n = 1'b1;
      repeat (5) @(posedge clk_ref);
      #7.7 cal_start = 1'b1;
      repeat (4) @(posedge clk_ref);
      #7.7 cal_start = 1'b0;

      do @(posedge clk_ref); while (!dut.search_start);
      repeat (delay) @(posedge clk_ref);
      #7.7 cal_start = 1'b1;
      repeat (4) @(posedge clk_ref);
      check(!cal_done, $sformatf("cal_done high after a restart %0d edges into a search", delay));
      #7.7 cal_start = 1'b0;

      wait_for_done("a restart");
      chosen = code;
      check(chosen == model_final,
            $sformatf("search restarted %0d edges in chose %0d, model %0d", delay, chosen,
                      model_final));
    end
    check(restarts_on_count > 0 && restarts_on_request > 0,
          $sformatf("restarts on %0d search counts and %0d window requests, expected some of each",
                    restarts_on_count, restarts_on_request));
    $display("tb_search: restarts on the edge of a search count %0d, of a window request %0d",
             restarts_on_count, restarts_on_request);
  endtask

  // Close pair 2431.2 and 2448.4 MHz at codes c and c + 1
  task automatic close_pair(input int c);
    int chosen, best, hits_best = 0, hits_low = 0;

    close_table(c);
    best = best_code(244);
    check(best == c + 1, $sformatf("best code for 2440 MHz is %0d, not %0d", best, c + 1));
    for (int run = 0; run < RUNS_CLOSE; run++) begin
      short_window = run % 2;
      calibrate(244, 0, chosen);
      check(chosen >= best - 1 && chosen <= best + 1,
            $sformatf("close pair at %0d chose %0d, best %0d", c, chosen, best));
      hits_best += chosen == best;
      hits_low  += chosen == c;
    end
    $display("tb_search: codes %0d and %0d at 2431.2 and 2448.4 MHz, best %0d in %0d of %0d runs (%.0f%%), %0d in %0d",
             c, c + 1, best, hits_best, RUNS_CLOSE, 100.0 * hits_best / RUNS_CLOSE, c, hits_low);
  endtask

  int chosen, best, hits, runs;

  initial begin
    close_pair(14);
    close_pair(15);
    close_pair(16);

    // Seeded tables and targets across the band
    hits = 0;
    runs = 0;
    for (int table_index = 0; table_index < TABLES; table_index++) begin
      random_table();
      for (int pick = 0; pick < 2; pick++) begin
        int counts;
        counts = pick ? 244 : int'(freq_mhz[1] / 10.0) +
                 $unsigned($random(seed)) % int'((freq_mhz[30] - freq_mhz[1]) / 10.0);
        short_window = pick;
        calibrate(counts, table_index % 4 == 0, chosen);
        if (table_index % 4 == 1) calibrate_again(chosen);
        best = best_code(counts);
        check(chosen >= best - 1 && chosen <= best + 1,
              $sformatf("table %0d target %0d chose %0d, best %0d",
                        table_index, counts, chosen, best));
        hits += chosen == best;
        runs++;
      end
    end
    $display("tb_search: seeded tables, best code chosen in %0d of %0d runs (%.0f%%)",
             hits, runs, 100.0 * hits / runs);

    // Targets off either end of the band
    random_table();
    calibrate(150, 0, chosen);
    check(chosen == 0, $sformatf("target below the band chose %0d, not 0", chosen));
    calibrate(400, 0, chosen);
    check(chosen == 31, $sformatf("target above the band chose %0d, not 31", chosen));
    $display("tb_search: longest search %0d reference cycles from cal_start", longest_search);

    restart_sweep(30, 45);

    $display("RESULT tb_search checks %0d failures %0d unknown %0d", checks, failures,
             $countones(unknown_mask));
    $finish;
  end

endmodule
