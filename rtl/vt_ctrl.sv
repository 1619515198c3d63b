// ---------------------------------------------------------------------------
//  vt_ctrl.sv   band selection, frequency counter and test mode
// ---------------------------------------------------------------------------

module vt_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       div8,
  input  logic       cal_start,
  input  logic [9:0] target,
  input  logic       short_window,
  input  logic       test_mode,
  input  logic [4:0] test_code,
  output logic [4:0] code,
  output logic       cal_done,
  output logic [9:0] count,
  output logic       count_valid,
  output logic       atest_en,
  output logic       ctest_en
);

  localparam logic [4:0] MID_CODE = 5'b10000;

  logic       rst_sync_n;
  logic       cal_level, cal_last, test_level, short_level;
  logic [1:0] window_armed;
  logic       search_active, search_start, search_finished;
  logic [4:0] search_code;
  logic       window_start, window_long, window_busy;

  // Reset and input synchronisers
  vt_sync reset_sync (.clk(clk_ref), .rst_n,             .d(1'b1),      .q(rst_sync_n));
  vt_sync cal_sync   (.clk(clk_ref), .rst_n(rst_sync_n), .d(cal_start), .q(cal_level));
  vt_sync test_sync  (.clk(clk_ref), .rst_n(rst_sync_n), .d(test_mode), .q(test_level));

  // short_window is synchronised because an edge on the window's load cycle
  // could load some timer bits of the long window and some of the short one.
  vt_sync window_sync (.clk(clk_ref), .rst_n(rst_sync_n), .d(short_window), .q(short_level));

  always_ff @(posedge clk_ref or negedge rst_sync_n)
    if (!rst_sync_n) cal_last <= 1'b0;
    else             cal_last <= cal_level;

  // Windows run back to back outside a search
  // The first one after reset waits two cycles, until short_level is valid.
  always_ff @(posedge clk_ref or negedge rst_sync_n)
    if (!rst_sync_n) window_armed <= '0;
    else             window_armed <= {window_armed[0], 1'b1};

  assign window_start = search_active ? search_start : window_armed[1];
  assign window_long  = search_active | ~short_level;

  vt_counter counter (
    .clk_ref,
    .rst_n       (rst_sync_n),
    .div8,
    .start       (window_start),
    .long_window (window_long),
    .busy        (window_busy),
    .done        (count_valid),
    .count
  );

  vt_search search (
    .clk          (clk_ref),
    .rst_n        (rst_sync_n),
    .start        (cal_level & ~cal_last),
    .target,
    .window_busy,
    .window_done  (count_valid),
    .window_count (count),
    .window_start (search_start),
    .active       (search_active),
    .code         (search_code),
    .finished     (search_finished)
  );

  // Code register and test enables
  // cal_done is registered with code so that it never rises ahead of the
  // final code.
  always_ff @(posedge clk_ref or negedge rst_sync_n)
    if (!rst_sync_n) begin
      code     <= MID_CODE;
      cal_done <= 1'b0;
      atest_en <= 1'b0;
      ctest_en <= 1'b0;
    end else begin
      code     <= test_level ? test_code : search_code;
      cal_done <= search_finished;
      atest_en <= test_level;
      ctest_en <= test_level;
    end

endmodule
