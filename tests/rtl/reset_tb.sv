// Reset test: every output of pll_logic must be known in and after reset.

`timescale 1ns/1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        enable  = 1'b1;
  logic [31:0] q       = 32'h0000_ffff;

  logic [3:0]        band;
  logic [7:0]        fine;
  logic [4:0]        n;
  logic              align, lock;
  logic [5:0]        tdc_count;
  logic signed [5:0] phase_error;

  pll_logic dut (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .enable      (enable),
    .q           (q),
    .band_set    (4'd7),
    .fine_preset (8'd128),
    .n_set       (5'd16),
    .kp_mant     (8'd176),
    .kp_shift    (4'd12),
    .ki_mant     (8'd22),
    .ki_shift    (4'd15),
    .tdc_norm    (8'd128),
    .dco_norm    (8'd128),
    .band        (band),
    .fine        (fine),
    .n           (n),
    .align       (align),
    .lock        (lock),
    .tdc_count   (tdc_count),
    .phase_error (phase_error)
  );

  always #10 ref_clk = !ref_clk;

  int passed = 0;
  int failed = 0;

  task automatic check_known(input string when);
    logic [31:0] outputs;
    outputs = {band, fine, n, align, lock, tdc_count, phase_error};
    if ($isunknown(outputs)) begin
      failed++;
      $display("FAIL outputs unknown %s: band %b fine %b n %b align %b lock %b count %b error %b",
               when, band, fine, n, align, lock, tdc_count, phase_error);
    end else begin
      passed++;
      $display("PASS outputs known %s", when);
    end
  endtask

  initial begin
    #0.5 rst_n = 1'b0;
    #0.5 check_known("in reset");
    #24 check_known("in reset after a ref edge");
    rst_n = 1'b1;
    #1 check_known("at reset release");
    repeat (40) @(posedge ref_clk);
    #1 check_known("after 40 ref cycles");
    if (fine !== 8'd128 && fine !== 8'd129 && fine !== 8'd127) begin
      failed++;
      $display("FAIL fine %0d far from the preset at zero phase error", fine);
    end else begin
      passed++;
    end
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
