// Start-up and calibration sequence of the logic.

module sequencer (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       reuse,
  input  logic [4:0] target_n,
  // calibration steps
  output logic       search_start,
  output logic       search,
  output logic       short_lock,
  output logic [4:0] search_n,
  input  logic       search_done,
  input  logic       search_fail,
  output logic       tdc_start,
  input  logic       tdc_done,
  input  logic       tdc_fail,
  output logic       dco_start,
  input  logic       dco_done,
  input  logic       dco_fail,
  // hops
  output logic       hop_start,
  input  logic       hop_busy,
  input  logic       hop_timeout,
  // phase
  output logic [2:0] phase,
  output logic       cal_done,
  output logic       cal_fail
);

  // The tail current settles to 1% in 51 us at ss_125C_1v71 (bias power-up
  // run of the model bench), about 4.6 time constants, so 82 us holds at
  // least five of the slowest corner's time constants.
  localparam logic [12:0] BIAS_WAIT_CYCLES = 13'd4096;

  localparam logic [2:0] BIAS   = 3'd0;
  localparam logic [2:0] IDLE   = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] TDC    = 3'd3;
  localparam logic [2:0] DCO    = 3'd4;
  localparam logic [2:0] RUN    = 3'd5;
  localparam logic [2:0] FAILED = 3'd6;
  localparam logic [2:0] SEARCH_AGAIN = 3'd7;

  logic [12:0] bias_wait;
  logic [4:0]  running_n;
  logic        searched_again;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= BIAS;
      bias_wait    <= '0;
      search_start <= 1'b0;
      search       <= 1'b0;
      short_lock   <= 1'b0;
      search_n     <= 5'd16;
      tdc_start    <= 1'b0;
      dco_start    <= 1'b0;
      hop_start    <= 1'b0;
      running_n    <= 5'd16;
      searched_again <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      tdc_start    <= 1'b0;
      dco_start    <= 1'b0;
      hop_start    <= 1'b0;
      case (phase)
        BIAS:
          if (bias_wait == BIAS_WAIT_CYCLES - 13'd1)
            phase <= IDLE;
          else
            bias_wait <= bias_wait + 13'd1;

        IDLE:
          if (enable && reuse && cal_done) begin
            phase     <= RUN;
            hop_start <= 1'b1;
            running_n <= target_n;
          end else if (enable) begin
            phase        <= SEARCH;
            search_start <= 1'b1;
            search       <= 1'b1;
            short_lock   <= 1'b0;
            search_n     <= 5'd16;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
          end

        // Each N is searched, its DCO step is normalised on the band found,
        // and it locks briefly with its own factor. N = 16 comes first and
        // the TDC normalisation runs after its search, then N = 8 to 15.
        SEARCH:
          if (search_done) begin
            if (search_fail) begin
              phase    <= FAILED;
              cal_fail <= 1'b1;
            end else if (search && search_n == 5'd16) begin
              phase     <= TDC;
              tdc_start <= 1'b1;
            end else if (search) begin
              phase     <= DCO;
              dco_start <= 1'b1;
            end else if (search_n == 5'd15) begin
              phase     <= RUN;
              cal_done  <= 1'b1;
              hop_start <= 1'b1;
              running_n <= target_n;
            end else begin
              search_start <= 1'b1;
              search       <= 1'b1;
              short_lock   <= 1'b0;
              search_n     <= search_n == 5'd16 ? 5'd8 : search_n + 5'd1;
            end
          end
        TDC:
          if (tdc_done) begin
            phase     <= tdc_fail ? FAILED : DCO;
            cal_fail  <= tdc_fail;
            dco_start <= !tdc_fail;
          end
        DCO:
          if (dco_done) begin
            phase        <= dco_fail ? FAILED : SEARCH;
            cal_fail     <= dco_fail;
            search_start <= !dco_fail;
            search       <= 1'b0;
            short_lock   <= 1'b1;
          end

        RUN:
          if (!enable) begin
            phase <= IDLE;
          end else if (!hop_busy && !hop_start && target_n != running_n) begin
            hop_start      <= 1'b1;
            running_n      <= target_n;
            searched_again <= 1'b0;
          end else if (!hop_busy && !hop_start && hop_timeout && !searched_again) begin
            phase          <= SEARCH_AGAIN;
            search_start   <= 1'b1;
            search         <= 1'b1;
            short_lock     <= 1'b1;
            search_n       <= running_n;
            searched_again <= 1'b1;
          end

        // A hop that does not lock had a stale entry, so that N is searched
        // again and the hop repeated once.
        SEARCH_AGAIN:
          if (search_done) begin
            phase     <= search_fail ? FAILED : RUN;
            cal_fail  <= search_fail;
            hop_start <= !search_fail;
          end
        FAILED:
          if (!enable)
            phase <= IDLE;
        default:
          phase <= IDLE;
      endcase
    end
  end

endmodule
