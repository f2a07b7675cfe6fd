// hopquad control logic

module hopquad_ctrl #(
  // The filtered ib_ring of the bias comes within 1 % 11.9 to 18.8 us after
  // power-up, so the start-up holds 1.6 times the slowest of those and rst_n can
  // be released with the supply. The preset path (1.27 us at tt) settles well
  // inside that.
  parameter int STARTUP_CYCLES = 1536,
  parameter int GUARD_CYCLES = 8,
  parameter int SEARCH_CYCLES = 128,
  parameter int SETTLE_CYCLES = 256,
  parameter int PERSIST_CYCLES = 16,
  parameter int LOCK_CYCLES = 32,
  parameter int LOCK_WINDOWS = 4,
  parameter int DRIFT_SAMPLES = 16,
  parameter int WATCHDOG_CYCLES = 8,
  parameter int MONITOR_SETTLE_CYCLES = 32,
  parameter int MONITOR_STEP_CYCLES = 8,
  parameter int FAST_CYCLES = 24
) (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       win_hi,
  input  logic       win_lo,
  input  logic       mon_cmp,
  output logic [2:0] band,
  output logic       fast,
  output logic [1:0] nsel,
  output logic       cp_en,
  output logic       preset,
  output logic       div_rstb,
  output logic [5:0] mon_code,
  output logic       mon_swap,
  output logic       mon_clk,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  output logic [7:0] rdata,
  output logic       lock,
  output logic       lol,
  output logic       drift,
  output logic       error
);

  localparam logic [7:0] ID_VALUE = 8'h51;
  localparam logic [1:0] NSEL_RESET = 2'b01;

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_STATUS = 3'd1;
  localparam logic [2:0] ADDR_BAND = 3'd2;
  localparam logic [2:0] ADDR_MONITOR = 3'd3;
  localparam logic [2:0] ADDR_ID = 3'd4;

  localparam int COUNT_BITS = 10;
  localparam int TIMER_BITS = $clog2(STARTUP_CYCLES > SETTLE_CYCLES ? STARTUP_CYCLES : SETTLE_CYCLES);
  localparam int FAST_BITS = $clog2(FAST_CYCLES + 1);

  typedef enum logic [2:0] {
    START,
    SEARCH,
    SETTLE,
    ACQUIRE,
    LOCKED,
    FAILED,
    CONFIRM
  } state_t;

  typedef enum logic [1:0] {
    MON_IDLE,
    MON_WAIT,
    MON_STEP
  } monitor_state_t;

  // Synchronise the resets
  logic ref_rst_n;
  logic fb_rst_n;

  hopquad_reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .sync_rst_n(ref_rst_n));
  hopquad_reset_sync fb_reset (.clk(fb), .rst_n(rst_n), .sync_rst_n(fb_rst_n));

  // Count feedback edges in Gray code
  logic [COUNT_BITS-1:0] fb_binary;
  logic [COUNT_BITS-1:0] fb_gray;
  logic [COUNT_BITS-1:0] fb_next;

  assign fb_next = fb_binary + 1'b1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_next;
      fb_gray <= fb_next ^ (fb_next >> 1);
    end
  end

  // Watch the reference from the feedback domain
  // A 2-bit Gray count rather than one toggle flop, because a toggle sampled at
  // exactly half its rate never appears to change.
  logic [1:0] ref_phase;
  logic [1:0] ref_phase_meta;
  logic [1:0] ref_phase_sync;
  logic [1:0] ref_phase_last;
  logic [3:0] watchdog_count;
  logic ref_lost_fb;
  logic lost_ack;
  logic [1:0] lost_ack_sync;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_phase <= 2'b00;
    else ref_phase <= {ref_phase[0], ~ref_phase[1]};
  end

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      ref_phase_meta <= 2'b00;
      ref_phase_sync <= 2'b00;
      ref_phase_last <= 2'b00;
      watchdog_count <= '0;
      ref_lost_fb <= 1'b0;
      lost_ack_sync <= 2'b00;
    end else begin
      ref_phase_meta <= ref_phase;
      ref_phase_sync <= ref_phase_meta;
      ref_phase_last <= ref_phase_sync;
      lost_ack_sync <= {lost_ack_sync[0], lost_ack};

      // count feedback cycles since the synchronised reference phase last changed
      if (ref_phase_sync != ref_phase_last) watchdog_count <= '0;
      else if (watchdog_count < 4'(WATCHDOG_CYCLES)) watchdog_count <= watchdog_count + 1'b1;

      // hold the loss until the reference domain has taken it
      if (ref_phase_sync == ref_phase_last && watchdog_count == 4'(WATCHDOG_CYCLES - 1))
        ref_lost_fb <= 1'b1;
      else if (lost_ack_sync[1])
        ref_lost_fb <= 1'b0;
    end
  end

  // Sample the count on the falling edge
  // In lock, clk_ref falls half a reference period away from every count
  // change, so the lock counts are exact.
  logic [COUNT_BITS-1:0] gray_sample;
  logic [COUNT_BITS-1:0] gray_meta;
  logic [COUNT_BITS-1:0] gray_sync;
  logic [COUNT_BITS-1:0] fb_now;

  always_ff @(negedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) gray_sample <= '0;
    else gray_sample <= fb_gray;
  end

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray_sample;
      gray_sync <= gray_meta;
    end
  end

  for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_to_binary
    assign fb_now[i] = ^gray_sync[COUNT_BITS-1:i];
  end

  // Synchronise the comparators
  logic [1:0] hi_sync;
  logic [1:0] lo_sync;
  logic [1:0] cmp_sync;
  logic [1:0] lost_sync;
  logic hi;
  logic lo;
  logic cmp;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      hi_sync <= 2'b00;
      lo_sync <= 2'b00;
      cmp_sync <= 2'b00;
      lost_sync <= 2'b00;
    end else begin
      hi_sync <= {hi_sync[0], win_hi};
      lo_sync <= {lo_sync[0], win_lo};
      cmp_sync <= {cmp_sync[0], mon_cmp};
      lost_sync <= {lost_sync[0], ref_lost_fb};
    end
  end
  assign hi = hi_sync[1];
  assign lo = lo_sync[1];
  assign cmp = cmp_sync[1];

  // Decode register writes
  logic ctrl_write;
  logic restart;
  logic clear;
  logic monitor_request;
  logic manual;
  logic [2:0] manual_band;

  assign ctrl_write = wr && addr == ADDR_CTRL;
  assign restart = ctrl_write && (wdata[2] || wdata[1:0] != nsel);
  assign clear = ctrl_write && wdata[7];
  assign monitor_request = wr && addr == ADDR_MONITOR;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      nsel <= NSEL_RESET;
      manual <= 1'b0;
      manual_band <= 3'd0;
    end else if (ctrl_write) begin
      nsel <= wdata[1:0];
      manual <= wdata[3];
      manual_band <= wdata[6:4];
    end
  end

  // Sequence the loop
  // The loop controls and error are flip-flops loaded from the next state,
  // because a gate decode of the 3-bit state pulses for 75 to 150 ps when
  // several bits change, and a pulse on div_rstb resets divn.
  state_t state;
  logic [TIMER_BITS-1:0] timer;
  logic [FAST_BITS-1:0] fast_hold;
  logic measuring;
  logic [1:0] bit_index;
  logic [2:0] came_from;
  logic stepped;
  logic [4:0] hi_run;
  logic [4:0] lo_run;
  logic [COUNT_BITS-1:0] window_start;
  logic [COUNT_BITS-1:0] count;
  logic [2:0] good_windows;
  logic signed [2:0] slip;
  logic [4:0] outside_run;
  logic lock_q;
  logic lost_seen;
  logic confirm_count;
  logic end_band_lock;

  assign count = fb_now - window_start;
  assign lost_seen = lost_sync[1] && !lost_ack;

  // Grade each lock window
  logic signed [2:0] count_error;
  logic count_far;

  always_comb begin
    count_far = 1'b0;
    count_error = 3'sd0;
    if (count == COUNT_BITS'(LOCK_CYCLES + 1)) count_error = 3'sd1;
    else if (count == COUNT_BITS'(LOCK_CYCLES - 1)) count_error = -3'sd1;
    else if (count != COUNT_BITS'(LOCK_CYCLES)) count_far = 1'b1;
  end

  logic signed [2:0] slip_next;
  assign slip_next = slip + count_error;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin : sequencer
    state_t next;
    if (!ref_rst_n) begin
      state <= START;
      timer <= '0;
      measuring <= 1'b0;
      bit_index <= 2'd2;
      band <= 3'd0;
      fast <= 1'b1;
      fast_hold <= FAST_BITS'(FAST_CYCLES);
      came_from <= 3'd0;
      stepped <= 1'b0;
      hi_run <= '0;
      lo_run <= '0;
      window_start <= '0;
      good_windows <= '0;
      slip <= 3'sd0;
      outside_run <= '0;
      lock_q <= 1'b0;
      lol <= 1'b0;
      drift <= 1'b0;
      lost_ack <= 1'b0;
      confirm_count <= 1'b0;
      end_band_lock <= 1'b0;
      div_rstb <= 1'b0;
      preset <= 1'b1;
      cp_en <= 1'b0;
      error <= 1'b0;
    end else begin
      next = state;
      lost_ack <= lost_sync[1];
      timer <= timer + 1'b1;

      // hold the ring's bypass for FAST_CYCLES after the last band change
      if (fast_hold != '0) fast_hold <= fast_hold - 1'b1;
      fast <= fast_hold > FAST_BITS'(1);

      // clear sticky flags on request
      if (clear) begin
        lol <= 1'b0;
        drift <= 1'b0;
      end

      // time how long hi and lo persist
      hi_run <= hi ? (hi_run == 5'(PERSIST_CYCLES) ? hi_run : hi_run + 1'b1) : '0;
      lo_run <= lo ? (lo_run == 5'(PERSIST_CYCLES) ? lo_run : lo_run + 1'b1) : '0;

      if (restart) begin
        next = START;
        timer <= '0;
        lock_q <= 1'b0;
        end_band_lock <= 1'b0;
        fast <= 1'b1;
        fast_hold <= FAST_BITS'(FAST_CYCLES);
      end else if (lost_seen && state != START && state != FAILED) begin
        // A lost reference reads as loss of lock, and a search it interrupted starts over.
        lol <= 1'b1;
        lock_q <= 1'b0;
        end_band_lock <= 1'b0;
        timer <= '0;
        window_start <= fb_now;
        good_windows <= '0;
        if (state == LOCKED || state == ACQUIRE) begin
          next = ACQUIRE;
        end else begin
          next = START;
          fast <= 1'b1;
          fast_hold <= FAST_BITS'(FAST_CYCLES);
        end
      end else begin
        case (state)
          // hold the loop in preset while bias and ring start
          // The bypass is held through the band load at the end, manual or not.
          START: begin
            fast <= 1'b1;
            fast_hold <= FAST_BITS'(FAST_CYCLES);
            if (timer == TIMER_BITS'(STARTUP_CYCLES - 1)) begin
              timer <= '0;
              measuring <= 1'b0;
              stepped <= 1'b0;
              came_from <= 3'd0;
              if (manual) begin
                band <= manual_band;
                window_start <= fb_now;
                good_windows <= '0;
                next = ACQUIRE;
              end else begin
                band <= 3'd4;
                bit_index <= 2'd2;
                next = SEARCH;
              end
            end
          end

          // binary search at vmid, one count of 128 cycles a try
          // The last try can clear band[0] on the edge that leaves SEARCH, so
          // the bypass hold restarts on every edge here.
          SEARCH: begin
            fast <= 1'b1;
            fast_hold <= FAST_BITS'(FAST_CYCLES);
            if (!measuring && timer == TIMER_BITS'(GUARD_CYCLES - 1)) begin
              timer <= '0;
              measuring <= 1'b1;
              window_start <= fb_now;
            end else if (measuring && timer == TIMER_BITS'(SEARCH_CYCLES - 1)) begin
              timer <= '0;
              measuring <= 1'b0;
              if (count > COUNT_BITS'(SEARCH_CYCLES)) band[bit_index] <= 1'b0;
              if (bit_index == 2'd0) begin
                next = SETTLE;
              end else begin
                band[bit_index - 1'b1] <= 1'b1;
                bit_index <= bit_index - 1'b1;
              end
            end
          end

          // close the loop, read the window, step one band
          SETTLE: begin
            if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
              timer <= '0;
              if (hi_run == 5'(PERSIST_CYCLES) && lo_run == '0) begin
                if (band == 3'd7) begin
                  confirm_count <= 1'b0;
                  next = CONFIRM;
                end else if (stepped && band + 3'd1 == came_from) begin
                  drift <= 1'b1;
                  window_start <= fb_now;
                  good_windows <= '0;
                  next = ACQUIRE;
                end else begin
                  came_from <= band;
                  stepped <= 1'b1;
                  band <= band + 3'd1;
                  fast <= 1'b1;
                  fast_hold <= FAST_BITS'(FAST_CYCLES);
                end
              end else if (lo_run == 5'(PERSIST_CYCLES) && hi_run == '0) begin
                if (band == 3'd0) begin
                  confirm_count <= 1'b0;
                  next = CONFIRM;
                end else if (stepped && band - 3'd1 == came_from) begin
                  drift <= 1'b1;
                  window_start <= fb_now;
                  good_windows <= '0;
                  next = ACQUIRE;
                end else begin
                  came_from <= band;
                  stepped <= 1'b1;
                  band <= band - 3'd1;
                  fast <= 1'b1;
                  fast_hold <= FAST_BITS'(FAST_CYCLES);
                end
              end else begin
                window_start <= fb_now;
                good_windows <= '0;
                next = ACQUIRE;
              end
            end
          end

          // wait for consecutive exact counts
          ACQUIRE: begin
            if (timer == TIMER_BITS'(LOCK_CYCLES - 1)) begin
              timer <= '0;
              window_start <= fb_now;
              if (count == COUNT_BITS'(LOCK_CYCLES)) begin
                if (good_windows == 3'(LOCK_WINDOWS - 1)) begin
                  good_windows <= '0;
                  slip <= 3'sd0;
                  outside_run <= '0;
                  lock_q <= 1'b1;
                  end_band_lock <= 1'b0;
                  next = LOCKED;
                end else begin
                  good_windows <= good_windows + 1'b1;
                end
              end else if (end_band_lock) begin
                end_band_lock <= 1'b0;
                next = FAILED;
              end else begin
                good_windows <= '0;
              end
            end
          end

          // accumulate count errors, watch the window
          LOCKED: begin
            if (timer == TIMER_BITS'(LOCK_CYCLES - 1)) begin
              timer <= '0;
              window_start <= fb_now;
              if (count_far || slip_next >= 3'sd2 || slip_next <= -3'sd2) begin
                lol <= 1'b1;
                lock_q <= 1'b0;
                good_windows <= '0;
                next = ACQUIRE;
              end else begin
                slip <= slip_next;
              end

              if (hi || lo) begin
                if (outside_run == 5'(DRIFT_SAMPLES - 1)) drift <= 1'b1;
                else outside_run <= outside_run + 1'b1;
              end else begin
                outside_run <= '0;
              end
            end
          end

          // settle again at an end band, then take one closed-loop count
          // A lock point inside the comparator's hysteresis keeps the flag that
          // the loop's overshoot set, so only a count that misses ends in error.
          // A target just out of reach can still read one exact count, so the
          // windows of ACQUIRE that follow must be exact as well.
          CONFIRM: begin
            if (!confirm_count && timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
              timer <= '0;
              confirm_count <= 1'b1;
              window_start <= fb_now;
            end else if (confirm_count && timer == TIMER_BITS'(LOCK_CYCLES - 1)) begin
              timer <= '0;
              confirm_count <= 1'b0;
              window_start <= fb_now;
              good_windows <= '0;
              if (count == COUNT_BITS'(LOCK_CYCLES)) begin
                drift <= 1'b1;
                end_band_lock <= 1'b1;
                next = ACQUIRE;
              end else begin
                next = FAILED;
              end
            end
          end

          FAILED: timer <= '0;

          default: next = START;
        endcase
      end

      state <= next;
      div_rstb <= next != START;
      preset <= next == START || next == SEARCH || next == FAILED;
      cp_en <= next == SETTLE || next == CONFIRM || next == ACQUIRE || next == LOCKED;
      error <= next == FAILED;
    end
  end

  // Hold the reference loss
  logic ref_lost;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_lost <= 1'b0;
    else if (lost_seen) ref_lost <= 1'b1;
    else if (clear) ref_lost <= 1'b0;
  end

  // Flag the sequence's progress
  logic busy;

  assign busy = state != LOCKED && state != FAILED;

  // The feedback-domain flag drops lock while the reference is missing, since
  // the reference-domain state cannot move then.
  assign lock = lock_q && !ref_lost_fb;

  // Run the monitor SAR in two passes
  monitor_state_t monitor_state;
  logic [5:0] monitor_timer;
  logic [2:0] monitor_bit;
  logic [5:0] monitor_result;
  logic [5:0] first_code;
  logic [6:0] monitor_value;
  logic monitor_valid;
  logic decision;
  logic [5:0] kept;

  // Restore the comparator polarity in the swapped pass
  assign decision = mon_swap ? !cmp : cmp;

  always_comb begin
    kept = monitor_result;
    kept[monitor_bit] = decision;
  end

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      monitor_state <= MON_IDLE;
      monitor_timer <= '0;
      monitor_bit <= 3'd5;
      monitor_result <= '0;
      first_code <= '0;
      monitor_value <= '0;
      monitor_valid <= 1'b0;
      mon_code <= 6'd32;
      mon_swap <= 1'b0;
      mon_clk <= 1'b0;
    end else begin
      monitor_timer <= monitor_timer + 1'b1;

      if (monitor_request) begin
        monitor_state <= MON_WAIT;
        monitor_timer <= '0;
        monitor_valid <= 1'b0;
        monitor_result <= '0;
        mon_code <= 6'd32;
        mon_swap <= 1'b0;
        mon_clk <= 1'b0;
      end else begin
        case (monitor_state)
          MON_IDLE: monitor_timer <= '0;

          // let the averages settle before the first decision of a pass
          MON_WAIT: begin
            if (monitor_timer == 6'(MONITOR_SETTLE_CYCLES - 1)) begin
              monitor_timer <= '0;
              monitor_bit <= 3'd5;
              monitor_result <= '0;
              mon_code <= 6'd32;
              monitor_state <= MON_STEP;
            end
          end

          // clock the comparator mid-step, decide at the end of the step
          MON_STEP: begin
            if (monitor_timer == 6'(MONITOR_STEP_CYCLES / 2)) mon_clk <= 1'b1;
            if (monitor_timer == 6'(MONITOR_STEP_CYCLES / 2 + 2)) mon_clk <= 1'b0;

            if (monitor_timer == 6'(MONITOR_STEP_CYCLES - 1)) begin
              monitor_result <= kept;
              monitor_timer <= '0;
              if (monitor_bit != 3'd0) begin
                monitor_bit <= monitor_bit - 1'b1;
                mon_code <= kept | (6'd1 << (monitor_bit - 1'b1));
              end else if (!mon_swap) begin
                first_code <= kept;
                mon_swap <= 1'b1;
                mon_code <= 6'd32;
                monitor_state <= MON_WAIT;
              end else begin
                monitor_value <= 7'({1'b0, first_code} + {1'b0, kept} - 7'd64);
                monitor_valid <= 1'b1;
                mon_swap <= 1'b0;
                mon_code <= 6'd32;
                monitor_state <= MON_IDLE;
              end
            end
          end

          default: monitor_state <= MON_IDLE;
        endcase
      end
    end
  end

  // Read the registers
  always_comb begin
    case (addr)
      ADDR_CTRL: rdata = {1'b0, manual_band, manual, 1'b0, nsel};
      ADDR_STATUS: rdata = {2'b00, busy, error, drift, ref_lost || ref_lost_fb, lol, lock};
      ADDR_BAND: rdata = {5'b00000, band};
      ADDR_MONITOR: rdata = {monitor_valid, monitor_value};
      ADDR_ID: rdata = ID_VALUE;
      default: rdata = 8'h00;
    endcase
  end

endmodule

// Two-flop reset synchroniser, asserted at once and released on clk
module hopquad_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic sync_rst_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stages <= 2'b00;
    else stages <= {stages[0], 1'b1};
  end
  assign sync_rst_n = stages[1];

endmodule
