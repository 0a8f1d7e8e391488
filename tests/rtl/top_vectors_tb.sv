// Replays per-cycle inputs into skytileclock_logic from a completed calibration and prints its outputs.

`timescale 1ns/1ps

module top_vectors_tb #(parameter int TDC_NORM = 128, parameter logic [71:0] DCO_NORMS = {9{8'd128}});

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [31:0] q;
  logic        reg_write;
  logic [3:0]  reg_address;
  logic [15:0] reg_write_data;
  logic [15:0] reg_read_data;
  logic [3:0]  band;
  logic [7:0]  fine;
  logic [4:0]  n;
  logic        align, tile_sel, ref_lost, lock;
  logic [1:0]  tdc_cal;
  logic [3:0]  div_edges;

  skytileclock_logic dut (.*);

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
    // The calibration is taken as done with the norms of the parameters,
    // which the flops hold after the force is released. DCO_NORMS holds the
    // factor of N = 8 in its low byte and of N = 16 in its high byte.
    fields = $fscanf(stimulus, "%h %h %h %h %h\n", q, div_edges, reg_write, reg_address, reg_write_data);
    if (fields != 5)
      $fatal(1, "garbled stimulus line 1");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    #1 force dut.control.cal_done = 1'b1;
    force dut.tdc_calibration.norm = 8'(TDC_NORM);
    force dut.dco_calibration.norm_table = DCO_NORMS;
    #1 release dut.control.cal_done;
    release dut.tdc_calibration.norm;
    release dut.dco_calibration.norm_table;
    #8;

    // ONE LINE A REF CYCLE
    // Rising edge at 0, div edges at 2, 4, 6 and 8 ns, outputs at 9 ns, falling edge at 10 ns.
    cycle = 0;
    while (fields == 5) begin
      ref_clk = 1'b1;
      for (int k = 0; k < 4; k++) begin
        #1 div_clk = k < div_edges;
        #1 div_clk = 1'b0;
      end
      #1 $fdisplay(response, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", band, fine, n, align, tile_sel,
                   ref_lost, lock, dut.tdc_count, reg_read_data);
      #1 ref_clk = 1'b0;
      cycle++;
      #5 fields = $fscanf(stimulus, "%h %h %h %h %h\n", q, div_edges, reg_write, reg_address,
                          reg_write_data);
      #5;
    end
    $fclose(response);
    $display("%0d cycles", cycle);
    $finish;
  end

endmodule
