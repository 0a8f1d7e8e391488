// Counts div edges in the div domain over a window of ref periods.

module freq_counter (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic        start,        // ref domain, one-cycle pulse
  input  logic        long_window,  // 1024 ref periods instead of 128
  input  logic        hop_window,   // 64 ref periods, when long_window is low
  output logic        done,         // ref domain, one-cycle pulse
  output logic [12:0] count
);

  localparam logic [10:0] SHORT_PERIODS = 11'd128;
  localparam logic [10:0] LONG_PERIODS  = 11'd1024;
  localparam logic [10:0] HOP_PERIODS   = 11'd64;
  localparam logic [7:0]  READ_LIMIT    = 8'd64;    // ref periods to wait for the read-back

  // REF SIDE
  typedef enum logic [1:0] {IDLE, OPEN, READ} state_t;

  state_t      state;
  logic        window;
  logic [10:0] periods;
  logic [7:0]  waited;
  logic [1:0]  ready_sync;
  logic        cleared;

  // DIV SIDE STATE
  logic [1:0]  window_sync;
  logic        counting;
  logic [12:0] edges;
  logic [12:0] held;
  logic        held_ready;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      window     <= 1'b0;
      periods    <= '0;
      waited     <= '0;
      cleared    <= 1'b0;
      ready_sync <= '0;
      done       <= 1'b0;
      count      <= '0;
    end else begin
      ready_sync <= {ready_sync[0], held_ready};
      done       <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            state   <= OPEN;
            window  <= 1'b1;
            periods <= (long_window ? LONG_PERIODS : hop_window ? HOP_PERIODS : SHORT_PERIODS) - 11'd1;
            cleared <= 1'b0;
          end
        OPEN: begin
          if (!ready_sync[1])
            cleared <= 1'b1;
          if (periods == '0) begin
            state  <= READ;
            window <= 1'b0;
            waited <= '0;
          end else begin
            periods <= periods - 11'd1;
          end
        end
        READ:
          // The read-back counts only after held_ready was seen low in this
          // window, so a stopped div cannot return the last window's count.
          if (ready_sync[1] && cleared) begin
            state <= IDLE;
            done  <= 1'b1;
            count <= held;
          end else if (waited == READ_LIMIT) begin
            state   <= IDLE;
            done    <= 1'b1;
            count   <= '0;           // no read-back from a stopped div
          end else begin
            waited <= waited + 8'd1;
          end
        default:
          state <= IDLE;
      endcase
    end
  end

  // DIV SIDE
  // The window reaches div through two flops, so it opens and closes with the
  // same latency and the count is within one of the true number of edges.

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_sync <= '0;
      counting    <= 1'b0;
      edges       <= '0;
      held        <= '0;
      held_ready  <= 1'b0;
    end else begin
      window_sync <= {window_sync[0], window};
      counting    <= window_sync[1];
      if (window_sync[1]) begin
        held_ready <= 1'b0;
        if (!counting)
          edges <= 13'd1;
        else if (edges != '1)
          edges <= edges + 13'd1;
      end else if (counting) begin
        held       <= edges;
        held_ready <= 1'b1;
      end
    end
  end

endmodule
