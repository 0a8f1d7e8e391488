// Reference-loss watchdog clocked by div.

module watchdog (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic rst_n,
  input  logic armed,     // ref domain
  output logic ref_lost   // div domain
);

  // EDGE FLAG
  // The flag is a three-bit Gray count of ref falling edges. A div edge that
  // reads a count other than its last one has seen the flag and clears it by
  // keeping the new count. A single toggle would read two edges as none when
  // div runs under 25 MHz, and Gray code keeps each read within one edge.
  logic [2:0] falls, falls_next, flag;

  assign falls_next = falls + 3'd1;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      falls <= '0;
      flag  <= '0;
    end else begin
      falls <= falls_next;
      flag  <= falls_next ^ (falls_next >> 1);
    end
  end

  // DIV SIDE
  // The flag is sampled once before the compare. In lock the falling edge of
  // ref lies half a period from div, and elsewhere the sample has a full div
  // period to resolve, which keeps detection inside four ref periods.
  logic [1:0] armed_sync;
  logic [2:0] flag_sample, flag_seen;
  logic       missed;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      armed_sync  <= '0;
      flag_sample <= '0;
      flag_seen   <= '0;
      missed      <= 1'b0;
      ref_lost    <= 1'b0;
    end else begin
      armed_sync  <= {armed_sync[0], armed};
      flag_sample <= flag;
      flag_seen   <= flag_sample;
      if (!armed_sync[1]) begin
        missed   <= 1'b0;
        ref_lost <= 1'b0;
      end else if (flag_sample != flag_seen) begin
        missed <= 1'b0;
      end else begin
        missed <= 1'b1;
        if (missed)
          ref_lost <= 1'b1;
      end
    end
  end

endmodule
