// TDC step normalisation from the two calibration codes.

module tdc_norm (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] count,        // tdc_decode count, captured on the falling edge
  output logic [1:0] tdc_cal,      // {mode, ckn sample}, before the falling-edge register
  output logic       done,         // one-cycle pulse
  output logic       fail,
  output logic [9:0] half_taps,    // taps in half a DCO period, 4 fraction bits
  output logic [7:0] norm          // TDC step over 34 ps, U1.7
);

  localparam logic [3:0]  DISCARD = 4'd4;          // periods after a change of tdc_cal
  localparam logic [4:0]  SAMPLES = 5'd16;
  // 128 * 625 ps / 34 ps with 4 fraction bits of half_taps, doubled for rounding.
  localparam logic [17:0] NORM_NUMERATOR = 18'd75294;

  typedef enum logic [2:0] {IDLE, CKP, CKN, DIVIDE, FINISH} state_t;

  state_t      state;
  logic [3:0]  wait_count;
  logic [4:0]  samples;
  logic [9:0]  ckp_sum, ckn_sum;
  logic        divide_start, divide_done;
  logic [17:0] quotient;
  logic [9:0]  difference;

  assign difference = ckn_sum - ckp_sum;

  norm_divide divide (
    .ref_clk  (ref_clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (NORM_NUMERATOR + {8'd0, difference}),
    .divisor  ({7'd0, difference, 1'b0}),
    .done     (divide_done),
    .quotient (quotient)
  );

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      tdc_cal      <= 2'b00;
      wait_count   <= '0;
      samples      <= '0;
      ckp_sum      <= '0;
      ckn_sum      <= '0;
      divide_start <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      half_taps    <= '0;
      norm         <= 8'd128;
    end else begin
      divide_start <= 1'b0;
      done         <= 1'b0;
      case (state)
        IDLE:
          if (start) begin
            state      <= CKP;
            tdc_cal    <= 2'b10;
            wait_count <= '0;
            samples    <= '0;
            ckp_sum    <= '0;
            ckn_sum    <= '0;
          end
        CKP:
          if (wait_count != DISCARD) begin
            wait_count <= wait_count + 4'd1;
          end else begin
            ckp_sum <= ckp_sum + {4'd0, count};
            samples <= samples + 5'd1;
            if (samples == SAMPLES - 5'd1) begin
              state      <= CKN;
              tdc_cal    <= 2'b11;
              wait_count <= '0;
              samples    <= '0;
            end
          end
        CKN:
          if (wait_count != DISCARD) begin
            wait_count <= wait_count + 4'd1;
          end else begin
            ckn_sum <= ckn_sum + {4'd0, count};
            samples <= samples + 5'd1;
            if (samples == SAMPLES - 5'd1) begin
              state   <= DIVIDE;
              tdc_cal <= 2'b00;
            end
          end
        DIVIDE:
          if (ckn_sum <= ckp_sum) begin
            state <= IDLE;
            fail  <= 1'b1;
            done  <= 1'b1;
          end else begin
            state        <= FINISH;
            half_taps    <= difference;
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
