// First-order sigma-delta from the 8.4 filter output to the 8-bit fine code.

module sigma_delta (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic [11:0] code,
  input  logic [11:0] preset,   // 8.4
  output logic [7:0]  fine
);

  localparam logic [3:0] HALF = 4'b1000;

  logic [3:0]  residue;
  logic [4:0]  total;
  logic [8:0]  rounded;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [12:0] preset_half;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0]  fine_reg, preset_fine;

  assign total   = {1'b0, residue} + {1'b0, code[3:0]};
  assign rounded = {1'b0, code[11:4]} + {8'd0, total[4]};

  // Nearest code to the preset, half up and held at 255.
  assign preset_half = {1'b0, preset} + {9'd0, HALF};
  assign preset_fine = preset_half[12] ? 8'hff : preset_half[11:4];

  // The residue starts at one half while the loop is open, so the first
  // closed-loop output on an unchanged code is the open-loop one and the
  // modulator's running error stays within half an LSB of the code.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      residue  <= HALF;
      fine_reg <= '0;
    end else if (!run) begin
      residue  <= HALF;
      fine_reg <= preset_fine;
    end else begin
      residue  <= total[3:0];
      fine_reg <= rounded[8] ? 8'hff : rounded[7:0];
    end
  end

  // The preset drives the output directly while the loop is open, so the
  // DAC sees its start code from reset onwards and not one ref period later.
  assign fine = run ? fine_reg : preset_fine;

endmodule
