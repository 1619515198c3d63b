// ---------------------------------------------------------------------------
//  vt_search.sv   binary band search with a neighbour check
// ---------------------------------------------------------------------------

module vt_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [9:0] target,
  input  logic       window_busy,
  input  logic       window_done,
  input  logic [9:0] window_count,
  output logic       window_start,
  output logic       active,
  output logic [4:0] code,
  output logic       finished
);

  typedef enum logic [1:0] {IDLE, SETTLE, REQUEST, WAIT} state_t;

  localparam logic [4:0] MID_CODE    = 5'b10000;
  localparam logic [1:0] SETTLE_LAST = 2'd3;

  state_t     state;
  logic [2:0] bit_index;
  logic [1:0] settle;
  logic       neighbour, held_lower;
  logic [9:0] held;

  logic       keep;
  logic [4:0] trial;
  logic [9:0] measured_distance, held_distance;
  logic       upper_nearer;

  function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
    return (a > b) ? a - b : b - a;
  endfunction

  assign active       = state != IDLE;
  assign window_start = state == REQUEST && !window_busy;

  // Trial decision
  assign keep  = window_count < target;
  assign trial = keep ? code : code & ~(5'b1 << bit_index);

  // Neighbour decision, ties go to the upper code
  assign measured_distance = distance(window_count, target);
  assign held_distance     = distance(held, target);
  assign upper_nearer      = held_lower ? measured_distance <= held_distance
                                        : held_distance <= measured_distance;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= IDLE;
      code       <= MID_CODE;
      bit_index  <= 3'd4;
      settle     <= '0;
      neighbour  <= 1'b0;
      held_lower <= 1'b0;
      held       <= '0;
      finished   <= 1'b0;
    end else if (start) begin
      state      <= SETTLE;
      code       <= MID_CODE;
      bit_index  <= 3'd4;
      settle     <= SETTLE_LAST;
      neighbour  <= 1'b0;
      held_lower <= 1'b0;
      held       <= '0;
      finished   <= 1'b0;
    end else
      case (state)
        SETTLE: begin
          settle <= settle - 1'b1;
          if (settle == 0) state <= REQUEST;
        end

        REQUEST:
          if (!window_busy) state <= WAIT;

        WAIT:
          if (window_done) begin
            settle <= SETTLE_LAST;
            state  <= SETTLE;

            // Sixth window done, keep the nearer of the pair
            if (neighbour) begin
              code     <= (held_lower ? code - 1'b1 : code) + upper_nearer;
              state    <= IDLE;
              finished <= 1'b1;

            // Next bit
            end else if (bit_index != 0) begin
              if (keep) begin
                held       <= window_count;
                held_lower <= 1'b1;
              end
              code      <= trial | (5'b1 << (bit_index - 1'b1));
              bit_index <= bit_index - 1'b1;

            // Search done at the top of the band
            end else if (trial == 5'd31) begin
              code     <= trial;
              state    <= IDLE;
              finished <= 1'b1;

            // Count code + 1 against the kept code
            end else if (keep || held_lower) begin
              if (keep) held <= window_count;
              held_lower <= 1'b1;
              neighbour  <= 1'b1;
              code       <= trial + 1'b1;

            // Every trial was high, so count code 0 against code 1
            end else begin
              held      <= window_count;
              neighbour <= 1'b1;
              code      <= trial;
            end
          end

        default: ;
      endcase

endmodule
