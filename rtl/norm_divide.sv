// Sequential unsigned divider for the normalisation results.

module norm_divide (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [17:0] dividend,
  input  logic [17:0] divisor,
  output logic        done,       // one-cycle pulse
  output logic [17:0] quotient
);

  logic [4:0]  bits_left;
  logic [16:0] remainder;           // below the divisor, which stays under 2^17
  logic [17:0] shifted;
  logic [16:0] difference;
  logic        busy;

  assign shifted    = {remainder, quotient[17]};
  assign difference = 17'(shifted - divisor);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      bits_left <= '0;
      remainder <= '0;
      quotient  <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        bits_left <= 5'd18;
        remainder <= '0;
        quotient  <= dividend;
        busy      <= 1'b1;
      end else if (busy) begin
        if (shifted >= divisor) begin
          remainder <= difference;
          quotient  <= {quotient[16:0], 1'b1};
        end else begin
          remainder <= shifted[16:0];
          quotient  <= {quotient[16:0], 1'b0};
        end
        bits_left <= bits_left - 5'd1;
        if (bits_left == 5'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
