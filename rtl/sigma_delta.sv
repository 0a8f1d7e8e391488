// First-order sigma-delta from the 8.4 filter output to the 8-bit fine code.

module sigma_delta (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [11:0] code,
  input  logic [7:0]  preset,
  output logic [7:0]  fine
);

  logic [3:0] residue;
  logic [4:0] total;
  logic [8:0] rounded;
  logic [7:0] fine_reg;

  assign total   = {1'b0, residue} + {1'b0, code[3:0]};
  assign rounded = {1'b0, code[11:4]} + {8'd0, total[4]};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      residue  <= '0;
      fine_reg <= '0;
    end else if (!run) begin
      residue  <= '0;
      fine_reg <= preset;
    end else begin
      residue  <= total[3:0];
      fine_reg <= rounded[8] ? 8'hff : rounded[7:0];
    end
  end

  // The preset drives the output directly while the loop is open, so the
  // DAC sees its start code from reset onwards and not one ref period later.
  assign fine = run ? fine_reg : preset;

endmodule
