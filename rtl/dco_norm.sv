// DCO step normalisation from counts at fine codes 64 and 192.

module dco_norm (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        count_done,
  input  logic [12:0] count,
  output logic        count_start,
  output logic [7:0]  fine,         // code under test
  output logic        done,         // one-cycle pulse
  output logic        fail,
  output logic [12:0] count_span,   // count at 192 less count at 64
  output logic [7:0]  norm          // 0.3 MHz over the fine step, U1.7
);

  localparam logic [7:0]  LOW_CODE  = 8'd64;
  localparam logic [7:0]  HIGH_CODE = 8'd192;
  localparam logic [10:0] SETTLE    = 11'd1024;  // 6.8 time constants of the fine DAC's slow tail
  // 128 * 0.3 MHz * 1024 * 128 / (16 * 50 MHz), doubled for rounding.
  localparam logic [17:0] NORM_NUMERATOR = 18'd12583;

  typedef enum logic [2:0] {IDLE, SETTLE_LOW, COUNT_LOW, SETTLE_HIGH, COUNT_HIGH, DIVIDE, FINISH} state_t;

  state_t      state;
  logic [10:0] wait_count;
  logic [12:0] low_count;
  logic        divide_start, divide_done;
  logic [17:0] quotient;

  norm_divide divide (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (NORM_NUMERATOR + {5'd0, count_span}),
    .divisor  ({4'd0, count_span, 1'b0}),
    .done     (divide_done),
    .quotient (quotient)
  );

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      fine         <= LOW_CODE;
      wait_count   <= '0;
      low_count    <= '0;
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      count_span   <= '0;
      norm         <= 8'd128;
    end else begin
      count_start  <= 1'b0;
      divide_start <= 1'b0;
      done         <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            state      <= SETTLE_LOW;
            fine       <= LOW_CODE;
            wait_count <= '0;
          end
        SETTLE_LOW:
          if (wait_count == SETTLE) begin
            state       <= COUNT_LOW;
            count_start <= 1'b1;
          end else begin
            wait_count <= wait_count + 11'd1;
          end
        COUNT_LOW:
          if (count_done) begin
            state      <= SETTLE_HIGH;
            low_count  <= count;
            fine       <= HIGH_CODE;
            wait_count <= '0;
          end
        SETTLE_HIGH:
          if (wait_count == SETTLE) begin
            state       <= COUNT_HIGH;
            count_start <= 1'b1;
          end else begin
            wait_count <= wait_count + 11'd1;
          end
        COUNT_HIGH:
          if (count_done) begin
            state      <= DIVIDE;
            count_span <= count - low_count;
          end
        DIVIDE:
          if (count_span == '0 || count_span[12]) begin
            state <= IDLE;
            fail  <= 1'b1;
            done  <= 1'b1;
          end else begin
            state        <= FINISH;
            divide_start <= 1'b1;
          end
        FINISH:
          if (divide_done) begin
            state <= IDLE;
            done  <= 1'b1;
            fail  <= 1'b0;
            norm  <= (|quotient[17:8]) ? 8'hff : quotient[7:0];
          end
        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
