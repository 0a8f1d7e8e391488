// Band and fine search for one N, its short lock, and the code table.

module band_search (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        search,        // band and fine search before the lock
  input  logic        short_lock,    // short lock after the search
  input  logic [4:0]  n,             // 8 to 16
  // frequency counter
  output logic        count_start,
  input  logic        count_done,
  input  logic [12:0] count,
  // loop
  output logic [3:0]  band,
  output logic [11:0] fine,          // open-loop code and loop preset, 8.4
  output logic        align,
  output logic        close,
  output logic        boost,
  input  logic        lock,
  input  logic [11:0] level,         // filter's integrator, 8.4
  // results
  output logic        done,          // one-cycle pulse
  output logic        fail,          // sticky until the next start
  output logic        lock_timeout,  // sticky until the next start
  // table, read by N and written from the registers
  input  logic [4:0]  read_n,
  output logic [3:0]  read_band,
  output logic [11:0] read_fine,
  input  logic        write,
  input  logic [4:0]  write_n,
  input  logic [3:0]  write_band,
  input  logic [11:0] write_fine
);

  localparam logic [12:0] TARGET        = 13'd128;   // div edges in 128 ref periods at N * 50 MHz
  localparam logic [7:0]  BAND_FINE     = 8'd32;
  localparam logic [7:0]  BAND_SETTLE   = 8'd16;
  localparam logic [7:0]  FINE_SETTLE   = 8'd128;   // the fine DAC's slow tail
  localparam logic [7:0]  ALIGN_CYCLES  = 8'd3;
  localparam logic [7:0]  BOOST_CYCLES  = 8'd128;
  localparam logic [12:0] LOCK_LIMIT    = 13'd4095;
  localparam logic [9:0]  RECORD_CYCLES = 10'd512;   // three time constants of the fine DAC's slow tail

  // CODE TABLE
  logic [3:0]  band_table [9];
  logic [11:0] fine_table [9];   // 8.4

  function automatic logic [3:0] slot(input logic [4:0] value);
    return (value >= 5'd8 && value <= 5'd16) ? 4'(value - 5'd8) : 4'd8;
  endfunction

  assign read_band = band_table[slot(read_n)];
  assign read_fine = fine_table[slot(read_n)];

  // SEARCH
  typedef enum logic [3:0] {
    IDLE, BAND_TRY, BAND_WAIT, BAND_COUNT, LOW_CHECK, HIGH_CHECK,
    CHECK_SETTLE, CHECK_COUNT, FINE_TRY, FINE_WAIT, FINE_COUNT,
    ALIGN, RELOCK, RECORD, FINISH
  } state_t;

  state_t      state;
  logic [3:0]  band_bit;
  logic [7:0]  fine_bit;
  logic [3:0]  best_band;
  logic [11:0] best_fine;
  logic [7:0]  settle;
  logic [7:0]  timer;
  logic [12:0] lock_wait;
  logic        low_side;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      band_bit     <= '0;
      fine_bit     <= '0;
      best_band    <= '0;
      best_fine    <= '0;
      settle       <= '0;
      timer        <= '0;
      lock_wait    <= '0;
      low_side     <= 1'b0;
      band         <= '0;
      fine         <= {BAND_FINE, 4'd0};
      align        <= 1'b0;
      close        <= 1'b0;
      boost        <= 1'b0;
      count_start  <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
      lock_timeout <= 1'b0;
      for (int k = 0; k < 9; k++) begin
        band_table[k] <= '0;
        fine_table[k] <= '0;
      end
    end else begin
      count_start <= 1'b0;
      done        <= 1'b0;
      if (write && state == IDLE) begin
        band_table[slot(write_n)] <= write_band;
        fine_table[slot(write_n)] <= write_fine;
      end
      case (state)
        IDLE:
          if (start) begin
            fail         <= 1'b0;
            lock_timeout <= 1'b0;
            if (search) begin
              state     <= BAND_TRY;
              band_bit  <= 4'b1000;
              best_band <= '0;
            end else begin
              state     <= state_t'(short_lock ? ALIGN : FINISH);
              best_band <= band_table[slot(n)];
              best_fine <= fine_table[slot(n)];
              band      <= band_table[slot(n)];
              fine      <= fine_table[slot(n)];
              timer     <= '0;
            end
          end

        // Largest band at or below the target with fine at 32.
        BAND_TRY: begin
          state  <= BAND_WAIT;
          band   <= best_band | band_bit;
          fine   <= {BAND_FINE, 4'd0};
          settle <= '0;
        end
        BAND_WAIT:
          if (settle == BAND_SETTLE) begin
            state       <= BAND_COUNT;
            count_start <= 1'b1;
          end else begin
            settle <= settle + 8'd1;
          end
        BAND_COUNT:
          if (count_done) begin
            if (count <= TARGET)
              best_band <= band;
            band_bit <= band_bit >> 1;
            state    <= state_t'(band_bit == 4'b0001 ? LOW_CHECK : BAND_TRY);
          end

        // Failure when band 0 at fine 0 is above the target or band 15 at
        // fine 255 below it.
        LOW_CHECK: begin
          low_side <= 1'b1;
          band     <= '0;
          fine     <= '0;
          settle   <= '0;
          state    <= state_t'(best_band == '0 ? CHECK_SETTLE : HIGH_CHECK);
        end
        HIGH_CHECK: begin
          low_side <= 1'b0;
          band     <= 4'd15;
          fine     <= {8'd255, 4'd0};
          settle   <= '0;
          state    <= state_t'(best_band == 4'd15 ? CHECK_SETTLE : FINE_TRY);
          fine_bit <= 8'h80;
          best_fine <= '0;
        end
        CHECK_SETTLE:
          if (settle == FINE_SETTLE) begin
            state       <= CHECK_COUNT;
            count_start <= 1'b1;
          end else begin
            settle <= settle + 8'd1;
          end
        CHECK_COUNT:
          if (count_done) begin
            if (low_side ? count > TARGET : count < TARGET) begin
              fail  <= 1'b1;
              state <= FINISH;
            end else begin
              state <= state_t'(low_side ? HIGH_CHECK : FINE_TRY);
            end
            fine_bit  <= 8'h80;
            best_fine <= '0;
          end

        // Largest fine code at or below the target in the chosen band.
        FINE_TRY: begin
          state  <= FINE_WAIT;
          band   <= best_band;
          fine   <= {best_fine[11:4] | fine_bit, 4'd0};
          settle <= '0;
        end
        FINE_WAIT:
          if (settle == FINE_SETTLE) begin
            state       <= FINE_COUNT;
            count_start <= 1'b1;
          end else begin
            settle <= settle + 8'd1;
          end
        FINE_COUNT:
          if (count_done) begin
            if (count <= TARGET)
              best_fine <= fine;
            fine_bit <= fine_bit >> 1;
            if (fine_bit == 8'h01) begin
              state <= state_t'(short_lock ? ALIGN : FINISH);
              timer <= '0;
            end else begin
              state <= FINE_TRY;
            end
          end

        // SHORT LOCK
        // The divider is realigned to ref, the loop closes from the searched
        // code with raised gains, and the settled integrator is recorded
        // with its fraction. The filter output would add the proportional
        // term of the last phase error.
        ALIGN: begin
          band  <= best_band;
          fine  <= best_fine;
          align <= 1'b1;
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
          if (timer == BOOST_CYCLES)
            boost <= 1'b0;
          else
            timer <= timer + 8'd1;
          lock_wait <= lock_wait + 13'd1;
          if ((lock && !boost) || lock_wait == LOCK_LIMIT) begin
            state        <= RECORD;
            lock_timeout <= !lock;
            boost        <= 1'b0;
            lock_wait    <= '0;
          end
        end
        RECORD:
          if (lock_wait[9:0] == RECORD_CYCLES) begin
            best_fine <= level;
            state     <= FINISH;
          end else begin
            lock_wait <= lock_wait + 13'd1;
          end

        FINISH: begin
          state <= IDLE;
          close <= 1'b0;
          boost <= 1'b0;
          align <= 1'b0;
          done  <= 1'b1;
          if (!fail) begin
            band_table[slot(n)] <= best_band;
            fine_table[slot(n)] <= best_fine;
          end
        end
        default:
          state <= IDLE;
      endcase
    end
  end

endmodule
