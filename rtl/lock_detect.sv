// Lock and loss-of-lock detection on the decoded phase error.

module lock_detect (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic signed [5:0] phase_error,
  output logic              lock
);

  localparam logic signed [5:0] LOCK_WINDOW = 6'sd2;   // taps
  localparam logic signed [5:0] LOSS_WINDOW = 6'sd8;   // taps
  localparam logic [5:0]        LOCK_CYCLES = 6'd32;
  localparam logic [5:0]        LOSS_CYCLES = 6'd4;

  logic in_window, out_window;
  logic [5:0] streak;

  assign in_window  = phase_error >= -LOCK_WINDOW && phase_error <= LOCK_WINDOW;
  assign out_window = phase_error < -LOSS_WINDOW || phase_error > LOSS_WINDOW;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      lock   <= 1'b0;
      streak <= '0;
    end else if (!run) begin
      lock   <= 1'b0;
      streak <= '0;
    end else if (!lock) begin
      streak <= in_window ? streak + 6'd1 : '0;
      if (in_window && streak == LOCK_CYCLES - 6'd1) begin
        lock   <= 1'b1;
        streak <= '0;
      end
    end else begin
      streak <= out_window ? streak + 6'd1 : '0;
      if (out_window && streak == LOSS_CYCLES - 6'd1) begin
        lock   <= 1'b0;
        streak <= '0;
      end
    end
  end

endmodule
