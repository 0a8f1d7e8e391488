// Calibrating logic of the PLL: loop path, sequencer, calibrations, hops and watchdog.

module skytileclock_logic (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,
  input  logic [31:0] q,
  // register port, ref domain
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  // analog controls
  output logic [3:0]  band,
  output logic [7:0]  fine,
  output logic [4:0]  n,
  output logic        align,
  output logic [1:0]  tdc_cal,
  output logic        tile_sel,
  output logic        ref_lost,
  output logic        lock
);

  localparam logic [2:0] DCO = 3'd4;
  localparam logic [2:0] RUN = 3'd5;

  // REGISTERS
  logic       enable, reuse;
  logic [4:0] target_n, table_n;
  logic [7:0] kp_mant, ki_mant;
  logic [3:0] kp_shift, ki_shift;
  logic       table_write;
  logic [3:0] table_band, stored_band;
  logic [11:0] table_fine, stored_fine;   // 8.4
  logic [7:0] tdc_norm_value, dco_norm_read, dco_norm_loop;
  logic [4:0] loop_n, read_n;
  logic [9:0] half_taps;
  logic [12:0] count_span;
  logic       cal_done, cal_fail, hop_busy, search_timeout, hop_timeout;
  logic [1:0] lost_sync;

  regs registers (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .write       (reg_write),
    .address     (reg_address),
    .write_data  (reg_write_data),
    .read_data   (reg_read_data),
    .enable      (enable),
    .reuse       (reuse),
    .target_n    (target_n),
    .kp_mant     (kp_mant),
    .kp_shift    (kp_shift),
    .ki_mant     (ki_mant),
    .ki_shift    (ki_shift),
    .table_n     (table_n),
    .table_write (table_write),
    .table_band  (table_band),
    .table_fine  (table_fine),
    .stored_band (stored_band),
    .stored_fine (stored_fine),
    .status      ({search_timeout | hop_timeout, hop_busy, lost_sync[1], lock, cal_fail, cal_done}),
    .tdc_norm    (tdc_norm_value),
    .dco_norm    (dco_norm_read),
    .half_taps   (half_taps),
    .count_span  (count_span)
  );

  // SEQUENCER
  logic       search_start, search, short_lock, search_done, search_fail;
  logic [4:0] search_n;
  logic       tdc_start, tdc_done, tdc_fail;
  logic       dco_start, dco_done, dco_fail;
  logic       hop_start;
  logic [2:0] phase;

  sequencer control (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .reuse        (reuse),
    .target_n     (target_n),
    .search_start (search_start),
    .search       (search),
    .short_lock   (short_lock),
    .search_n     (search_n),
    .search_done  (search_done),
    .search_fail  (search_fail),
    .tdc_start    (tdc_start),
    .tdc_done     (tdc_done),
    .tdc_fail     (tdc_fail),
    .dco_start    (dco_start),
    .dco_done     (dco_done),
    .dco_fail     (dco_fail),
    .hop_start    (hop_start),
    .hop_busy     (hop_busy),
    .hop_timeout  (hop_timeout),
    .phase        (phase),
    .cal_done     (cal_done),
    .cal_fail     (cal_fail)
  );

  // FREQUENCY COUNTER
  logic        count_start, count_done;
  logic        search_count_start, dco_count_start, hop_count_start;
  logic [12:0] count;

  assign count_start = search_count_start | dco_count_start | hop_count_start;

  freq_counter counter (
    .ref_clk     (ref_clk),
    .div_clk     (div_clk),
    .rst_n       (rst_n),
    .start       (count_start),
    .long_window (phase == DCO),
    .hop_window  (phase == RUN),
    .done        (count_done),
    .count       (count)
  );

  // CALIBRATIONS
  logic [3:0]  search_band;
  logic [11:0] search_fine;
  logic [7:0]  dco_fine;
  logic        search_align, search_close, search_boost;
  logic [11:0] code, level;
  logic [5:0]  tdc_count;
  logic [1:0]  cal_select;

  assign read_n = phase == RUN ? target_n : table_n;

  band_search searcher (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .start        (search_start),
    .search       (search),
    .short_lock   (short_lock),
    .n            (search_n),
    .count_start  (search_count_start),
    .count_done   (count_done),
    .count        (count),
    .band         (search_band),
    .fine         (search_fine),
    .align        (search_align),
    .close        (search_close),
    .boost        (search_boost),
    .lock         (lock),
    .level        (level),
    .done         (search_done),
    .fail         (search_fail),
    .lock_timeout (search_timeout),
    .read_n       (read_n),
    .read_band    (stored_band),
    .read_fine    (stored_fine),
    .write        (table_write),
    .write_n      (table_n),
    .write_band   (table_band),
    .write_fine   (table_fine)
  );

  tdc_norm tdc_calibration (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .start     (tdc_start),
    .count     (tdc_count),
    .tdc_cal   (cal_select),
    .done      (tdc_done),
    .fail      (tdc_fail),
    .half_taps (half_taps),
    .norm      (tdc_norm_value)
  );

  dco_norm dco_calibration (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .start       (dco_start),
    .n           (search_n),
    .count_done  (count_done),
    .count       (count),
    .count_start (dco_count_start),
    .fine        (dco_fine),
    .done        (dco_done),
    .fail        (dco_fail),
    .count_span  (count_span),
    .loop_n      (loop_n),
    .loop_norm   (dco_norm_loop),
    .read_n      (read_n),
    .read_norm   (dco_norm_read)
  );

  // The TDC takes a new calibration select on the falling edge of ref only.
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      tdc_cal <= 2'b00;
    else
      tdc_cal <= cal_select;
  end

  // HOPS
  logic [4:0] hop_n;
  logic [3:0] hop_band;
  logic [11:0] hop_preset;
  logic [7:0]  loop_fine;
  logic       hop_close, hop_boost, hop_align, hop_acquire, hop_hold;
  logic signed [5:0] phase_error, acquire_error;
  logic [3:0] loop_band;

  hop_sequencer hopper (
    .ref_clk      (ref_clk),
    .div_clk      (div_clk),
    .rst_n        (rst_n),
    .start        (hop_start),
    .follow       (phase != RUN),
    .follow_close (search_close),
    .target_n     (target_n),
    .table_band   (stored_band),
    .table_fine   (stored_fine),
    .lock         (lock),
    .count_start  (hop_count_start),
    .count_done   (count_done),
    .count        (count),
    .phase_error  (phase_error),
    .n_now        (hop_n),
    .band_now     (hop_band),
    .preset       (hop_preset),
    .close        (hop_close),
    .boost        (hop_boost),
    .acquire      (hop_acquire),
    .hold         (hop_hold),
    .acquire_error(acquire_error),
    .align        (hop_align),
    .tile_sel     (tile_sel),
    .busy         (hop_busy),
    .lock_timeout (hop_timeout),
    .loop_n       (loop_n),
    .loop_band    (loop_band),
    .loop_fine    (loop_fine),
    .n            (n),
    .band         (band),
    .fine         (fine)
  );

  // LOOP CONTROLS
  logic       run, boost, acquire, hold;
  logic [11:0] preset;
  logic [7:0] kp_mant_loop, ki_mant_loop;
  logic [3:0] kp_shift_loop, ki_shift_loop;
  logic signed [5:0] loop_error;

  always_comb begin
    if (phase == RUN) begin
      run       = hop_close;
      boost     = hop_boost;
      acquire   = hop_acquire;
      hold      = hop_hold;
      preset    = hop_preset;
      loop_n    = hop_n;
      loop_band = hop_band;
      align     = hop_align;
    end else begin
      run       = search_close;
      boost     = search_boost;
      acquire   = 1'b0;
      hold      = 1'b0;
      preset    = phase == DCO ? {dco_fine, 4'd0} : search_fine;
      loop_n    = search_n;
      loop_band = search_band;
      align     = search_align;
    end
  end

  // GAINS
  // Acquisition sets Kp to 0 and Ki to 167/512 of N * dco_norm with the TDC
  // factor held at 1. The hop sequencer applies the count error for eight
  // cycles, so one div edge missing from the hop window moves the code by
  // N * 50 MHz / 64 over N's fine step, which zeroes the counted error; a
  // single cycle at eight times the gain would overflow the gain word.
  // Raised gains double Kp and quadruple Ki, which doubles the bandwidth at
  // the same damping.
  always_comb begin
    if (acquire) begin
      kp_mant_loop  = 8'd0;
      kp_shift_loop = kp_shift;
      ki_mant_loop  = 8'd167;
      ki_shift_loop = 4'd9;
    end else begin
      kp_mant_loop  = kp_mant;
      kp_shift_loop = (boost && kp_shift != 4'd0) ? kp_shift - 4'd1 : kp_shift;
      ki_mant_loop  = ki_mant;
      ki_shift_loop = !boost ? ki_shift : (ki_shift > 4'd1) ? ki_shift - 4'd2 : 4'd0;
    end
  end

  assign loop_error = hold ? 6'sd0 : acquire ? acquire_error : phase_error;

  // LOOP PATH
  tdc_decode decode (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .q           (q),
    .count       (tdc_count),
    .phase_error (phase_error)
  );

  loop_filter filter (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .run         (run),
    .phase_error (loop_error),
    .n           (loop_n),
    .kp_mant     (kp_mant_loop),
    .kp_shift    (kp_shift_loop),
    .ki_mant     (ki_mant_loop),
    .ki_shift    (ki_shift_loop),
    .tdc_norm    (acquire ? 8'd128 : tdc_norm_value),
    .dco_norm    (dco_norm_loop),
    .preset      (preset),
    .code        (code),
    .level       (level)
  );

  sigma_delta modulator (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .run     (run),
    .code    (code),
    .preset  (preset),
    .fine    (loop_fine)
  );

  lock_detect detector (
    .ref_clk     (ref_clk),
    .rst_n       (rst_n),
    .run         (run && !acquire && !hold),
    .phase_error (loop_error),
    .lock        (lock)
  );

  // WATCHDOG
  // Armed only once calibration has handed over to the running loop, so
  // band search with div up to 170 MHz cannot raise it.
  watchdog monitor (
    .ref_clk  (ref_clk),
    .div_clk  (div_clk),
    .rst_n    (rst_n),
    .armed    (phase == RUN),
    .ref_lost (ref_lost)
  );

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      lost_sync <= '0;
    else
      lost_sync <= {lost_sync[0], ref_lost};
  end

endmodule
