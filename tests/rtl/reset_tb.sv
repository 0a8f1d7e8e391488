// Reset test: every output of pll_logic and skytileclock_logic must be known in and after reset.

`timescale 1ns/1ps

module reset_tb;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        enable  = 1'b1;
  logic [31:0] q       = 32'h0000_ffff;

  // LOOP LOGIC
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
    .fine_preset (12'd2048),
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

  // CALIBRATING TOP
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'h0;
  logic [15:0] reg_write_data = 16'h0000;
  logic [15:0] reg_read_data;
  logic [3:0]  top_band;
  logic [7:0]  top_fine;
  logic [4:0]  top_n;
  logic        top_align, top_lock, tile_sel, ref_lost;
  logic [1:0]  tdc_cal;

  skytileclock_logic top (
    .ref_clk        (ref_clk),
    .div_clk        (div_clk),
    .rst_n          (rst_n),
    .q              (q),
    .reg_write      (reg_write),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_read_data  (reg_read_data),
    .band           (top_band),
    .fine           (top_fine),
    .n              (top_n),
    .align          (top_align),
    .tdc_cal        (tdc_cal),
    .tile_sel       (tile_sel),
    .ref_lost       (ref_lost),
    .lock           (top_lock)
  );

  always #10 ref_clk = !ref_clk;
  always #9.3 div_clk = !div_clk;   // free-running div, unrelated to ref

  int passed = 0;
  int failed = 0;

  task automatic check_known(input string when);
    logic [31:0] outputs;
    logic [47:0] top_outputs;
    outputs = {band, fine, n, align, lock, tdc_count, phase_error};
    top_outputs = {reg_read_data, top_band, top_fine, top_n, top_align, tdc_cal, tile_sel, ref_lost,
                   top_lock};
    if ($isunknown(outputs)) begin
      failed++;
      $display("FAIL pll_logic outputs unknown %s: band %b fine %b n %b align %b lock %b count %b error %b",
               when, band, fine, n, align, lock, tdc_count, phase_error);
    end else begin
      passed++;
      $display("PASS pll_logic outputs known %s", when);
    end
    if ($isunknown(top_outputs)) begin
      failed++;
      $display("FAIL skytileclock_logic outputs unknown %s: read %b band %b fine %b n %b align %b cal %b sel %b lost %b lock %b",
               when, reg_read_data, top_band, top_fine, top_n, top_align, tdc_cal, tile_sel, ref_lost,
               top_lock);
    end else begin
      passed++;
      $display("PASS skytileclock_logic outputs known %s", when);
    end
  endtask

  task automatic read_every_register(input string when);
    for (int address = 0; address < 16; address++) begin
      reg_address = address[3:0];
      #1;
      if ($isunknown(reg_read_data)) begin
        failed++;
        $display("FAIL register %0d unknown %s: %b", address, when, reg_read_data);
        return;
      end
    end
    passed++;
    $display("PASS every register known %s", when);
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
    read_every_register("after 40 ref cycles");

    // Enable the calibrating top and run into the band search.
    @(negedge ref_clk);
    reg_address = 4'h0;
    reg_write_data = 16'h1001;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    repeat (2200) @(posedge ref_clk);
    #1 check_known("in band search");
    read_every_register("in band search");
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
