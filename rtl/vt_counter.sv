// ---------------------------------------------------------------------------
//  vt_counter.sv   div8 edge counter over a reference window
// ---------------------------------------------------------------------------

module vt_counter (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       div8,
  input  logic       start,
  input  logic       long_window,
  output logic       busy,
  output logic       done,
  output logic [9:0] count
);

  typedef enum logic [1:0] {IDLE, OPEN, DRAIN} state_t;

  localparam logic [4:0] LONG_LAST   = 5'd31;
  localparam logic [4:0] SHORT_LAST  = 5'd7;
  localparam logic [4:0] DRAIN_LIMIT = 5'd31;

  state_t     state;
  logic [4:0] timer;
  logic       gate, seen, ack;
  logic       gate_div, gate_last;
  logic [9:0] edges;

  assign busy = state != IDLE;

  // Window gate, reference domain
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      gate  <= 1'b0;
      seen  <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else begin
      done <= 1'b0;
      seen <= seen | ack;
      case (state)
        IDLE:
          if (start) begin
            state <= OPEN;
            gate  <= 1'b1;
            seen  <= 1'b0;
            timer <= long_window ? LONG_LAST : SHORT_LAST;
          end

        OPEN: begin
          timer <= timer - 1'b1;
          if (timer == 0) begin
            state <= DRAIN;
            gate  <= 1'b0;
            timer <= DRAIN_LIMIT;
          end
        end

        // edges has been still for a reference cycle once ack falls, so it
        // is sampled here without a synchroniser. A dead div8 never raises
        // ack and reads as 0 after the drain limit rather than hanging.
        default: begin
          timer <= timer - 1'b1;
          if ((seen && !ack) || timer == 0) begin
            state <= IDLE;
            done  <= 1'b1;
            count <= (seen && !ack) ? edges : '0;
          end
        end
      endcase
    end

  // Gate into the div8 domain
  vt_sync gate_sync (.clk(div8), .rst_n, .d(gate), .q(gate_div));

  // Edge count, div8 domain
  // The reset release is asynchronous to div8 but harmless, because with the
  // gate low every flop here already holds its reset value.
  always_ff @(posedge div8 or negedge rst_n)
    if (!rst_n) begin
      gate_last <= 1'b0;
      edges     <= '0;
    end else begin
      gate_last <= gate_div;
      if (gate_div) edges <= gate_last ? edges + 1'b1 : 10'd1;
    end

  // Window end back to the reference domain
  vt_sync ack_sync (.clk(clk_ref), .rst_n, .d(gate_last), .q(ack));

endmodule
