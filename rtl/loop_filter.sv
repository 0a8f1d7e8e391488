// Proportional-integral loop filter with gains normalised by N, TDC step and DCO step.

module loop_filter (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              run,          // loop closed; low loads the preset
  input  logic signed [5:0] phase_error,  // taps, positive when the DCO is slow
  input  logic [4:0]        n,
  input  logic [7:0]        kp_mant,
  input  logic [3:0]        kp_shift,
  input  logic [7:0]        ki_mant,
  input  logic [3:0]        ki_shift,
  input  logic [7:0]        tdc_norm,     // TDC step over 34 ps, U1.7
  input  logic [7:0]        dco_norm,     // 0.3 MHz over the DCO fine step, U1.7
  input  logic [11:0]       preset,       // 8.4, like code
  output logic [11:0]       code,         // fine code with 4 fractional bits
  output logic [11:0]       level         // integrator alone, 8.4
);

  localparam int FRAC = 12;                             // integrator fraction bits
  localparam logic signed [22:0] TOP = 23'sd1048575;    // 255 + 4095/4096

  // GAIN WORDS
  // The gain inputs are static while the loop runs, so the products are
  // pipelined over two cycles and are valid from the third edge after reset.
  logic [20:0] scale;                           // n * tdc_norm * dco_norm, 14 fraction bits
  logic [15:0] kp_word, ki_word;                // LSB per tap, FRAC fraction bits

  function automatic logic [15:0] gain_word(input logic [7:0] mant, input logic [3:0] shift,
                                            input logic [20:0] s);
    logic [28:0] product;
    logic [28:0] shifted;
    product = mant * s;
    shifted = product >> ({1'b0, shift} + 5'd2);  // 14 - FRAC = 2
    return (|shifted[28:16]) ? 16'hffff : shifted[15:0];
  endfunction

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      scale   <= '0;
      kp_word <= '0;
      ki_word <= '0;
    end else begin
      scale   <= n * tdc_norm * dco_norm;
      kp_word <= gain_word(kp_mant, kp_shift, scale);
      ki_word <= gain_word(ki_mant, ki_shift, scale);
    end
  end

  // PROPORTIONAL AND INTEGRAL TERMS
  logic signed [22:0] proportional, increment;
  logic signed [22:0] integral;                 // 0 to TOP
  logic signed [22:0] sum, integral_next;
  logic               sat_high, sat_low;

  assign proportional = phase_error * $signed({1'b0, kp_word});
  assign increment    = phase_error * $signed({1'b0, ki_word});
  assign sum          = integral + proportional;

  assign sat_high = sum > TOP;
  assign sat_low  = sum < 0;

  // ANTI-WINDUP
  // The integrator stops moving further into a saturated output and is
  // itself clamped to the code range.
  always_comb begin
    integral_next = integral + increment;
    if ((sat_high && increment > 0) || (sat_low && increment < 0))
      integral_next = integral;
    else if (integral_next > TOP)
      integral_next = TOP;
    else if (integral_next < 0)
      integral_next = '0;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      integral <= '0;
    else if (!run)
      integral <= $signed({3'b000, preset, {(FRAC - 4){1'b0}}});
    else
      integral <= integral_next;
  end

  // OUTPUT
  logic [11:0] clipped, unclipped;

  assign unclipped = sum[19:8];

  always_comb begin
    if (sat_high)
      clipped = 12'hfff;
    else if (sat_low)
      clipped = '0;
    else
      clipped = unclipped;
  end

  assign code  = run ? clipped : preset;
  assign level = integral[19:8];

endmodule
