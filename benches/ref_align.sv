// Testbench stimulus, not product RTL: a reference aligned to the first divider edge.

`timescale 1ps/1ps

module ref_align #(
  parameter int PERIOD = 20000,
  parameter int LEAD   = 500,
  parameter int SKIP   = 0      // divider rises ignored
) (
  input  logic div,
  output logic ref_out
);

  int   rises   = 0;
  logic started = 1'b0;
  int   start_file;

  initial ref_out = 1'b0;

  // The divider's first period after the operating point is short, so the
  // stimulus is timed from the rise that ends it, or from a later one. The
  // first reference edge then leads the next divider rise by LEAD.
  always @(posedge div) begin
    rises = rises + 1;
    if (!started && rises > SKIP) begin
      started = 1'b1;

      // The first rise is written out as soon as it is known, so that a deck
      // copying this reference can start long before this run ends.
      start_file = $fopen("reference_start.txt", "w");
      $fdisplay(start_file, "%0d", $time + PERIOD - LEAD);
      $fclose(start_file);

      #(PERIOD - LEAD);
      forever begin
        ref_out = 1'b1;
        #(PERIOD / 2);
        ref_out = 1'b0;
        #(PERIOD / 2);
      end
    end
  end

endmodule

// The Icarus shim of d_cosim runs one VVP image a simulation, so the loop
// logic and the stimulus share one top module.
module loop_stimulus #(
  parameter logic [3:0] BAND     = 4'd7,
  parameter logic [11:0] FINE    = 12'd2048,   // fine preset times 16
  parameter logic [4:0] N        = 5'd16,
  parameter logic [7:0] KP_MANT  = 8'd176,
  parameter logic [3:0] KP_SHIFT = 4'd12,
  parameter logic [7:0] KI_MANT  = 8'd22,
  parameter logic [3:0] KI_SHIFT = 4'd15,
  parameter logic [7:0] TDC_NORM = 8'd128,
  parameter logic [7:0] DCO_NORM = 8'd128,
  parameter int         PERIOD   = 20000,
  parameter int         LEAD     = 500,
  parameter int         SKIP     = 0,
  parameter int         DONE     = 0,       // locked cycles that end the run, 0 for never
  parameter int         EDGES    = 0,       // reference edges that end the run, 0 for never
  parameter int         TAIL     = 2000     // from the last of those edges to the end
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [31:0] q,
  input  logic        div,
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic [4:0]  n,
  output logic        align,
  output logic        lock,
  output logic [5:0]  tdc_count,
  output logic        ref_out,
  output logic        done
);

  int locked_cycles = 0;
  int reference_edges = 0;

  pll_cosim #(
    .BAND(BAND), .FINE(FINE), .N(N), .KP_MANT(KP_MANT), .KP_SHIFT(KP_SHIFT),
    .KI_MANT(KI_MANT), .KI_SHIFT(KI_SHIFT), .TDC_NORM(TDC_NORM), .DCO_NORM(DCO_NORM)
  ) logic_core (
    .ref_clk(ref_clk), .rst_n(rst_n), .enable(enable), .q(q),
    .band(band), .fine(fine), .n(n), .align(align), .lock(lock), .tdc_count(tdc_count)
  );

  ref_align #(.PERIOD(PERIOD), .LEAD(LEAD), .SKIP(SKIP)) reference (.div(div), .ref_out(ref_out));

  // RUN END
  // done rises on a falling reference edge, or TAIL after the last edge
  // counted, so the deck that stops on it still holds the last rising edge
  // and the divider edge beside it.
  initial done = 1'b0;

  always @(posedge ref_clk)
    locked_cycles <= lock ? locked_cycles + 1 : 0;

  always @(negedge ref_clk)
    if (DONE > 0 && locked_cycles >= DONE)
      done <= 1'b1;

  always @(posedge ref_out) begin
    reference_edges = reference_edges + 1;
    if (EDGES > 0 && reference_edges == EDGES)
      done <= #(TAIL) 1'b1;
  end

endmodule
