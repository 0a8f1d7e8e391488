// Wrapper of pll_logic for ngspice d_cosim, with the registers as parameters.

`timescale 1ps/1ps

module pll_cosim #(
  parameter logic [3:0] BAND     = 4'd7,
  parameter logic [11:0] FINE    = 12'd2048,   // fine preset times 16
  parameter logic [4:0] N        = 5'd16,
  parameter logic [7:0] KP_MANT  = 8'd176,
  parameter logic [3:0] KP_SHIFT = 4'd12,
  parameter logic [7:0] KI_MANT  = 8'd22,
  parameter logic [3:0] KI_SHIFT = 4'd15,
  parameter logic [7:0] TDC_NORM = 8'd128,
  parameter logic [7:0] DCO_NORM = 8'd128
) (
  // d_cosim connects each port MSB first in this order, inputs then outputs,
  // and takes no port wider than 32 bits.
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [31:0] q,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic [4:0]  n,
  output logic        align,
  output logic        lock,
  output logic [5:0]  tdc_count
);

  logic signed [5:0] phase_error;

  pll_logic logic_core (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .enable      (enable),
    .q           (q),
    .band_set    (BAND),
    .fine_preset (FINE),
    .n_set       (N),
    .kp_mant     (KP_MANT),
    .kp_shift    (KP_SHIFT),
    .ki_mant     (KI_MANT),
    .ki_shift    (KI_SHIFT),
    .tdc_norm    (TDC_NORM),
    .dco_norm    (DCO_NORM),
    .band        (band),
    .fine        (fine),
    .n           (n),
    .align       (align),
    .lock        (lock),
    .tdc_count   (tdc_count),
    .phase_error (phase_error)
  );

endmodule
