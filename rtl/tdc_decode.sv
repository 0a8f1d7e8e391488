// Thermometer decode of the TDC word, captured on the falling edge of ref.

module tdc_decode (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic [31:0]       q,
  output logic [5:0]        count,        // ones in q, 0 to 32
  output logic signed [5:0] phase_error   // count - 16, positive when div is late
);

  // ONES COUNT
  // A bubble moves one 1 past one 0 and leaves the count unchanged, so the
  // count needs no edge search and stays monotonic in the stop time.
  logic [5:0] ones;

  always_comb begin
    ones = '0;
    for (int k = 0; k < 32; k++)
      ones = ones + {5'd0, q[k]};
  end

  // CAPTURE
  // Sampled half a ref period after the stop edge, when the TDC flops are settled.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      count <= 6'd16;
    else
      count <= ones;
  end

  assign phase_error = $signed(count) - 6'sd16;

endmodule
