// Loop logic of the PLL: TDC decode, PI filter, sigma-delta and lock detect.

module pll_logic (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [31:0]       q,
  input  logic [3:0]        band_set,
  input  logic [11:0]       fine_preset,  // 8.4
  input  logic [4:0]        n_set,
  input  logic [7:0]        kp_mant,
  input  logic [3:0]        kp_shift,
  input  logic [7:0]        ki_mant,
  input  logic [3:0]        ki_shift,
  input  logic [7:0]        tdc_norm,
  input  logic [7:0]        dco_norm,
  output logic [3:0]        band,
  output logic [7:0]        fine,
  output logic [4:0]        n,
  output logic              align,
  output logic              lock,
  output logic [5:0]        tdc_count,
  output logic signed [5:0] phase_error
);

  // LOOP STATE
  logic run;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      run   <= 1'b0;
      align <= 1'b0;
    end else begin
      run   <= enable;
      align <= !enable;
    end
  end

  // Band and N come straight from their registers in this version.
  assign band = band_set;
  assign n    = n_set;

  // DATAPATH
  logic [11:0] code;

  tdc_decode decode (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .q           (q),
    .count       (tdc_count),
    .phase_error (phase_error)
  );

  loop_filter filter (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .run         (run),
    .phase_error (phase_error),
    .n           (n_set),
    .kp_mant     (kp_mant),
    .kp_shift    (kp_shift),
    .ki_mant     (ki_mant),
    .ki_shift    (ki_shift),
    .tdc_norm    (tdc_norm),
    .dco_norm    (dco_norm),
    .preset      (fine_preset),
    .code        (code),
    /* verilator lint_off PINCONNECTEMPTY */
    .level       ()   // no code table on the loop path
    /* verilator lint_on PINCONNECTEMPTY */
  );

  sigma_delta modulator (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .run     (run),
    .code    (code),
    .preset  (fine_preset),
    .fine    (fine)
  );

  lock_detect detector (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .run         (run),
    .phase_error (phase_error),
    .lock        (lock)
  );

endmodule
