// Hop to a new N with its stored code, and the code bank loaded on div.

module hop_sequencer (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       follow,        // another block drives the loop; track its controls
  input  logic       follow_close,
  input  logic [4:0] target_n,
  input  logic [3:0] table_band,    // stored entry of target_n
  input  logic [11:0] table_fine,   // 8.4
  input  logic       lock,
  // frequency counter, for the acquisition
  output logic       count_start,
  input  logic       count_done,
  input  logic [12:0] count,
  input  logic signed [5:0] phase_error,     // TDC decode, for the window's two ends
  // loop controls, ref domain
  output logic [4:0] n_now,
  output logic [3:0] band_now,
  output logic [11:0] preset,      // 8.4
  output logic       close,
  output logic       boost,
  output logic       acquire,       // frequency acquisition gains in the filter
  output logic       hold,          // filter and lock detect see a zero error
  output logic signed [5:0] acquire_error,   // count error, to the filter while acquiring
  output logic       align,
  output logic       tile_sel,      // 1 selects the DCO
  output logic       busy,
  output logic       lock_timeout,
  // codes to the DACs and the divider
  input  logic [4:0] loop_n,        // codes the ref-domain logic drives
  input  logic [3:0] loop_band,
  input  logic [7:0] loop_fine,
  output logic [4:0] n,
  output logic [3:0] band,
  output logic [7:0] fine
);

  localparam logic [7:0]  SWITCH_CYCLES = 8'd4;
  localparam logic [7:0]  ALIGN_CYCLES  = 8'd3;
  localparam logic [7:0]  BOOST_CYCLES  = 8'd64;
  localparam logic [12:0] LOCK_LIMIT    = 13'd1023;   // then search again
  localparam logic [12:0] HOP_WINDOW    = 13'd64;     // ref periods the counter's hop window lasts
  localparam logic signed [15:0] ACQUIRE_LIMIT = 16'sd112;   // quarter edges, 28 div edges
  localparam logic [7:0]  ACQUIRE_CYCLES = 8'd8;     // cycles the filter takes the count error
  localparam logic [7:0]  ACQUIRE_REST_CYCLES = 8'd2;   // of them, cycles that add the quarters
  localparam logic [7:0]  WINDOW_OPEN_CYCLE  = 8'd1;    // COUNT cycles at which the TDC code
  localparam logic [7:0]  WINDOW_CLOSE_CYCLE = 8'd65;   // of the window's opening and closing edge is read
  localparam logic signed [5:0] TDC_SPAN = 6'sd16;

  // REF SIDE
  typedef enum logic [3:0] {
    IDLE, SELECT_REF, FREEZE, LOAD, ADOPT, RELEASE, COUNT, CORRECT, ALIGN, RELOCK, SELECT_DCO
  } state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [12:0] lock_wait;
  logic        load_request, release_request;
  logic [4:0]  pending_n;
  logic [3:0]  pending_band;
  logic [11:0] pending_fine;
  logic [7:0]  pending_code;
  logic [1:0]  load_ack_sync, release_ack_sync;

  // WINDOW ENDS
  // Part of a div period since the last div edge at a ref edge, in quarters.
  // An edge inside the TDC's span is within a few taps of the ref edge, so
  // its sign tells whether the count window took it. This holds only while
  // the TDC and the counter's div flops see the two clocks within a few taps
  // of each other.
  logic [2:0] edge_quarters, opening, closing;

  always_comb begin
    if (phase_error >= TDC_SPAN)
      edge_quarters = 3'd3;
    else if (phase_error > 6'sd0)
      edge_quarters = 3'd4;
    else if (phase_error == 6'sd0)
      edge_quarters = 3'd2;
    else if (phase_error > -TDC_SPAN)
      edge_quarters = 3'd0;
    else
      edge_quarters = 3'd1;
  end

  // COUNT ERROR
  // Quarter div edges short of the window's length, positive when the DCO is
  // slow. The whole edges go to the filter on every acquisition cycle and the
  // quarters on the first two, which keeps each input within six bits.
  logic signed [15:0] shortfall, limited;
  logic signed [5:0]  whole_edges, first_error, acquire_whole;

  assign shortfall = ($signed({3'd0, HOP_WINDOW}) - $signed({3'd0, count})) * 16'sd4
                     + $signed({13'd0, opening}) - $signed({13'd0, closing});

  always_comb begin
    if (shortfall > ACQUIRE_LIMIT)
      limited = ACQUIRE_LIMIT;
    else if (shortfall < -ACQUIRE_LIMIT)
      limited = -ACQUIRE_LIMIT;
    else
      limited = shortfall;
  end

  assign whole_edges = 6'(limited >>> 2);
  assign first_error = whole_edges + $signed({4'd0, limited[1:0]});

  // STORED CODE
  // The bank drives the stored code's nearest whole code, which is the code
  // the sigma-delta gives for the same preset while the loop is open, so
  // the DAC does not move when the bank releases it.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [12:0] table_half;
  /* verilator lint_on UNUSEDSIGNAL */

  assign table_half = {1'b0, table_fine} + 13'd8;

  // DIV SIDE STATE
  logic [1:0] load_sync, release_sync;
  logic       load_ack, release_ack;
  logic       bank_active;
  logic [4:0] bank_n;
  logic [3:0] bank_band;
  logic [7:0] bank_fine;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      timer            <= '0;
      lock_wait        <= '0;
      acquire_error    <= '0;
      acquire_whole    <= '0;
      opening          <= '0;
      closing          <= '0;
      count_start      <= 1'b0;
      load_request     <= 1'b0;
      release_request  <= 1'b0;
      pending_n        <= 5'd16;
      pending_band     <= '0;
      pending_fine     <= '0;
      pending_code     <= '0;
      load_ack_sync    <= '0;
      release_ack_sync <= '0;
      n_now            <= 5'd16;
      band_now         <= '0;
      preset           <= '0;
      close            <= 1'b0;
      boost            <= 1'b0;
      acquire          <= 1'b0;
      hold             <= 1'b0;
      align            <= 1'b0;
      tile_sel         <= 1'b0;
      busy             <= 1'b0;
      lock_timeout     <= 1'b0;
    end else begin
      load_ack_sync    <= {load_ack_sync[0], load_ack};
      release_ack_sync <= {release_ack_sync[0], release_ack};
      count_start      <= 1'b0;
      case (state)
        IDLE:
          if (follow) begin
            n_now    <= loop_n;
            band_now <= loop_band;
            preset   <= {loop_fine, 4'd0};
            close    <= follow_close;
          end else if (start) begin
            state        <= SELECT_REF;
            busy         <= 1'b1;
            tile_sel     <= 1'b0;
            timer        <= '0;
            lock_timeout <= 1'b0;
          end
        SELECT_REF:
          if (timer == SWITCH_CYCLES)
            state <= FREEZE;
          else
            timer <= timer + 8'd1;

        // The loop opens on the code it drives now, so the DAC does not move
        // until the bank takes the new code on a div edge.
        FREEZE: begin
          state  <= LOAD;
          close  <= 1'b0;
          boost  <= 1'b0;
          preset <= {loop_fine, 4'd0};
        end
        LOAD: begin
          state        <= ADOPT;
          pending_n    <= target_n;
          pending_band <= table_band;
          pending_fine <= table_fine;
          pending_code <= table_half[12] ? 8'hff : table_half[11:4];
          load_request <= !load_request;
        end
        ADOPT:
          if (load_ack_sync[1] == load_request) begin
            state           <= RELEASE;
            n_now           <= pending_n;
            band_now        <= pending_band;
            preset          <= pending_fine;
            release_request <= !release_request;
          end
        RELEASE:
          if (release_ack_sync[1] == release_request) begin
            state       <= COUNT;
            close       <= 1'b1;
            acquire     <= 1'b1;
            hold        <= 1'b1;
            count_start <= 1'b1;
            timer       <= '0;
          end

        // FREQUENCY ACQUISITION
        // The loop runs on the stored code with its error held at zero while
        // the counter takes div edges over HOP_WINDOW ref periods. The filter
        // then takes the count error for ACQUIRE_CYCLES cycles with the
        // acquisition gains, which together move the code by the whole
        // error, and the divider is realigned for the phase loop. The TDC code
        // is read only at the window's two ends, where it places the count's
        // end edges to a quarter of a div period.
        COUNT: begin
          if (timer != 8'hFF)
            timer <= timer + 8'd1;
          if (timer == WINDOW_OPEN_CYCLE)
            opening <= edge_quarters;
          if (timer == WINDOW_CLOSE_CYCLE)
            closing <= edge_quarters;
          if (count_done) begin
            state         <= CORRECT;
            hold          <= 1'b0;
            timer         <= '0;
            acquire_whole <= whole_edges;
            acquire_error <= first_error;
          end
        end
        CORRECT: begin
          timer <= timer + 8'd1;
          if (timer == ACQUIRE_REST_CYCLES - 8'd1)
            acquire_error <= acquire_whole;
          if (timer == ACQUIRE_CYCLES - 8'd1) begin
            state   <= ALIGN;
            hold    <= 1'b1;
            acquire <= 1'b0;
            align   <= 1'b1;
            timer   <= '0;
          end
        end
        ALIGN: begin
          timer <= timer + 8'd1;
          if (timer == ALIGN_CYCLES - 8'd1) begin
            state     <= RELOCK;
            align     <= 1'b0;
            close     <= 1'b1;
            boost     <= 1'b1;
            timer     <= '0;
            lock_wait <= '0;
          end
        end

        RELOCK: begin
          hold <= 1'b0;
          if (timer == BOOST_CYCLES)
            boost <= 1'b0;
          else
            timer <= timer + 8'd1;
          lock_wait <= lock_wait + 13'd1;
          if ((lock && !boost) || lock_wait == LOCK_LIMIT) begin
            state        <= SELECT_DCO;
            lock_timeout <= !lock;
            boost        <= 1'b0;
          end
        end
        // The tile stays on ref when the relock timed out.
        SELECT_DCO: begin
          state    <= IDLE;
          tile_sel <= !lock_timeout;
          busy     <= 1'b0;
        end
        default:
          state <= IDLE;
      endcase
    end
  end

  // DIV SIDE
  // N, band and fine change together on one div edge, so the divider period
  // that starts there already runs the new N on the new code. When N falls,
  // the DCO still runs near its old frequency for a few lag times, so the
  // smaller N waits one div period to keep div under 55 MHz.
  logic staged;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      load_sync    <= '0;
      release_sync <= '0;
      load_ack     <= 1'b0;
      release_ack  <= 1'b0;
      staged       <= 1'b0;
      bank_active  <= 1'b0;
      bank_n       <= 5'd16;
      bank_band    <= '0;
      bank_fine    <= '0;
    end else begin
      load_sync    <= {load_sync[0], load_request};
      release_sync <= {release_sync[0], release_request};
      if (staged) begin
        staged   <= 1'b0;
        bank_n   <= pending_n;
        load_ack <= load_sync[1];
      end else if (load_sync[1] != load_ack) begin
        bank_active <= 1'b1;
        bank_band   <= pending_band;
        bank_fine   <= pending_code;
        if (pending_n < n) begin
          staged <= 1'b1;
          bank_n <= n;
        end else begin
          bank_n   <= pending_n;
          load_ack <= load_sync[1];
        end
      end else if (release_sync[1] != release_ack) begin
        release_ack <= release_sync[1];
        bank_active <= 1'b0;
      end
    end
  end

  // CODE OUTPUTS
  assign n    = bank_active ? bank_n    : loop_n;
  assign band = bank_active ? bank_band : loop_band;
  assign fine = bank_active ? bank_fine : loop_fine;

endmodule
