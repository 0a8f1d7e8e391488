// Register block of the calibrating logic, written on ref.

module regs (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        write,
  input  logic [3:0]  address,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,
  // control
  output logic        enable,
  output logic        reuse,        // enable locks from the stored table without calibrating
  output logic [4:0]  target_n,
  output logic [7:0]  kp_mant,
  output logic [3:0]  kp_shift,
  output logic [7:0]  ki_mant,
  output logic [3:0]  ki_shift,
  // code table
  output logic [4:0]  table_n,
  output logic        table_write,
  output logic [3:0]  table_band,
  output logic [11:0] table_fine,   // 8.4
  input  logic [3:0]  stored_band,
  input  logic [11:0] stored_fine,
  // status and results
  input  logic [5:0]  status,       // lock_timeout, hop busy, ref_lost, lock, cal fail, cal done
  input  logic [7:0]  tdc_norm,
  input  logic [7:0]  dco_norm,
  input  logic [9:0]  half_taps,
  input  logic [12:0] count_span
);

  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] KP           = 4'h1;
  localparam logic [3:0] KI           = 4'h2;
  localparam logic [3:0] STATUS       = 4'h3;
  localparam logic [3:0] NORMS        = 4'h4;
  localparam logic [3:0] TABLE_SELECT = 4'h5;
  localparam logic [3:0] TABLE        = 4'h6;
  localparam logic [3:0] HALF_TAPS    = 4'h7;
  localparam logic [3:0] COUNT_SPAN   = 4'h8;
  localparam logic [3:0] FRACTION     = 4'h9;

  function automatic logic n_valid(input logic [4:0] value);
    return value >= 5'd8 && value <= 5'd16;
  endfunction

  logic       write_error;
  logic [3:0] fraction;     // taken by the next TABLE write

  // WRITES
  // Fields are taken apart outside the always_comb, which Icarus cannot make
  // sensitive to part selects.
  logic       refused;
  logic [4:0] data_n, data_low_n;
  logic [2:0] data_top3;
  logic [3:0] data_top4;
  logic [11:0] data_top12;
  logic [10:0] data_top11;
  logic [1:0] status_hop;
  logic [3:0] status_loop;

  assign data_n      = write_data[12:8];
  assign data_low_n  = write_data[4:0];
  assign data_top3   = write_data[15:13];
  assign data_top4   = write_data[15:12];
  assign data_top11  = write_data[15:5];
  assign data_top12  = write_data[15:4];
  assign status_hop  = status[5:4];
  assign status_loop = status[3:0];

  always_comb begin
    refused = 1'b0;
    case (address)
      CONTROL:      refused = !n_valid(data_n) || |data_top3;
      KP, KI:       refused = |data_top4;
      STATUS:       refused = 1'b0;
      TABLE_SELECT: refused = !n_valid(data_low_n) || |data_top11;
      TABLE:        refused = |data_top4;   // band above 15
      FRACTION:     refused = |data_top12;
      default:      refused = 1'b1;
    endcase
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      reuse       <= 1'b0;
      target_n    <= 5'd16;
      kp_mant     <= 8'd176;
      kp_shift    <= 4'd12;
      ki_mant     <= 8'd22;
      ki_shift    <= 4'd15;
      write_error <= 1'b0;
      table_n     <= 5'd16;
      table_write <= 1'b0;
      table_band  <= '0;
      table_fine  <= '0;
      fraction    <= '0;
    end else begin
      table_write <= 1'b0;
      if (write && refused) begin
        write_error <= 1'b1;
      end else if (write) begin
        case (address)
          CONTROL: begin
            enable   <= write_data[0];
            reuse    <= write_data[1];
            target_n <= write_data[12:8];
          end
          KP: {kp_shift, kp_mant} <= write_data[11:0];
          KI: {ki_shift, ki_mant} <= write_data[11:0];
          STATUS:
            if (write_data[4])
              write_error <= 1'b0;
          TABLE_SELECT: table_n <= write_data[4:0];
          TABLE: begin
            table_write <= 1'b1;
            table_band  <= write_data[11:8];
            table_fine  <= {write_data[7:0], fraction};
            fraction    <= '0;
          end
          FRACTION: fraction <= write_data[3:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  logic [7:0] stored_whole;
  logic [3:0] stored_fraction;

  assign stored_whole    = stored_fine[11:4];
  assign stored_fraction = stored_fine[3:0];

  always_comb begin
    case (address)
      CONTROL:      read_data = {3'd0, target_n, 6'd0, reuse, enable};
      KP:           read_data = {4'd0, kp_shift, kp_mant};
      KI:           read_data = {4'd0, ki_shift, ki_mant};
      STATUS:       read_data = {9'd0, status_hop, write_error, status_loop};
      NORMS:        read_data = {dco_norm, tdc_norm};
      TABLE_SELECT: read_data = {11'd0, table_n};
      TABLE:        read_data = {4'd0, stored_band, stored_whole};
      HALF_TAPS:    read_data = {6'd0, half_taps};
      COUNT_SPAN:   read_data = {3'd0, count_span};
      FRACTION:     read_data = {12'd0, stored_fraction};
      default:      read_data = '0;
    endcase
  end

endmodule
