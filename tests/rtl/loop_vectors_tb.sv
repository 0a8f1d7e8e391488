// Replays per-cycle inputs from a file into pll_logic and prints its outputs.

`timescale 1ns/1ps

module loop_vectors_tb;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        enable;
  logic [31:0] q;
  logic [3:0]  band_set;
  logic [11:0] fine_preset;
  logic [4:0]  n_set;
  logic [7:0]  kp_mant, ki_mant, tdc_norm, dco_norm;
  logic [3:0]  kp_shift, ki_shift;

  logic [3:0]        band;
  logic [7:0]        fine;
  logic [4:0]        n;
  logic              align, lock;
  logic [5:0]        tdc_count;
  logic signed [5:0] phase_error;

  pll_logic dut (.*);

  int stimulus, response, fields, cycle;
  string stimulus_path, response_path;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("response=%s", response_path))
      $fatal(1, "usage: +stimulus=FILE +response=FILE");
    stimulus = $fopen(stimulus_path, "r");
    response = $fopen(response_path, "w");
    if (stimulus == 0 || response == 0)
      $fatal(1, "cannot open the vector files");

    // RESET
    fields = $fscanf(stimulus, "%h %h %h %h %h %h %h %h %h %h %h\n", enable, q, band_set, fine_preset,
                     n_set, kp_mant, kp_shift, ki_mant, ki_shift, tdc_norm, dco_norm);
    if (fields != 11)
      $fatal(1, "garbled stimulus line 1");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;

    // ONE LINE A REF CYCLE
    cycle = 0;
    while (fields == 11) begin
      #5 ref_clk = 1'b1;
      #1 $fdisplay(response, "%0d %0d %0d %0d %0d %0d %0d", band, fine, n, align, lock, tdc_count,
                   phase_error);
      #4 ref_clk = 1'b0;
      cycle++;
      #5 fields = $fscanf(stimulus, "%h %h %h %h %h %h %h %h %h %h %h\n", enable, q, band_set,
                          fine_preset, n_set, kp_mant, kp_shift, ki_mant, ki_shift, tdc_norm,
                          dco_norm);
    end
    $fclose(response);
    $display("%0d cycles", cycle);
    $finish;
  end

endmodule
