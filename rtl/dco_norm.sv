// DCO step normalisation of each N from counts at fine codes 64 and 192 on that N's band.

module dco_norm (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  n,            // N whose band the loop drives; its entry is written
  input  logic        count_done,
  input  logic [12:0] count,
  output logic        count_start,
  output logic [7:0]  fine,         // code under test
  output logic        done,         // one-cycle pulse
  output logic        fail,
  output logic [12:0] count_span,   // count at 192 less count at 64
  // factors by N: 0.3 MHz over the fine step of that N's band, U1.7
  input  logic [4:0]  loop_n,
  output logic [7:0]  loop_norm,
  input  logic [4:0]  read_n,
  output logic [7:0]  read_norm
);

  localparam logic [7:0]  LOW_CODE  = 8'd64;
  localparam logic [7:0]  HIGH_CODE = 8'd192;
  localparam logic [10:0] SETTLE    = 11'd1024;  // 6.8 time constants of the fine DAC's slow tail
  // 128 * 0.3 MHz * 1024 * 128 / 50 MHz, doubled for rounding; at N = 16 it is 16 * 12583.
  localparam logic [17:0] NORM_NUMERATOR = 18'd201328;

  typedef enum logic [2:0] {IDLE, SETTLE_LOW, COUNT_LOW, SETTLE_HIGH, COUNT_HIGH, DIVIDE, FINISH} state_t;

  state_t      state;
  logic [10:0] wait_count;
  logic [12:0] low_count;
  logic        divide_start, divide_done;
  logic [17:0] quotient;
  logic [15:0] span_n;            // span times N, under 2^15 once the span is under 2^11

  // NORM TABLE
  // One entry for each N from 8 to 16, packed so a bench can force the whole table.
  logic [71:0] norm_table;

  function automatic logic [3:0] slot(input logic [4:0] value);
    return (value >= 5'd8 && value <= 5'd16) ? 4'(value - 5'd8) : 4'd8;
  endfunction

  assign loop_norm = norm_table[8 * slot(loop_n) +: 8];
  assign read_norm = norm_table[8 * slot(read_n) +: 8];

  assign span_n = {3'd0, count_span} * {11'd0, n};

  norm_divide divide (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (NORM_NUMERATOR + {2'd0, span_n}),
    .divisor  ({1'b0, span_n, 1'b0}),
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
      norm_table   <= {9{8'd128}};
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
          if (count_span == '0 || count_span[12:11] != 2'b00) begin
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
            norm_table[8 * slot(n) +: 8] <= (|quotient[17:8]) ? 8'hff : quotient[7:0];
          end
        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
