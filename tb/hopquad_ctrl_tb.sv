// hopquad control logic testbench

`timescale 1ps/1fs

module hopquad_ctrl_tb;

  localparam real REF_HALF = 10000.0;
  localparam real REF_PERIOD = 20000.0;
  localparam int CASES = 24;
  localparam int OUTPUT_BITS = 29;
  localparam int CALIBRATION_LIMIT = 4000;
  localparam int STARTUP_CYCLES = 1536;
  localparam int FAST_CYCLES = 24;
  localparam int SEARCH_TRY_CYCLES = 136;
  localparam int SETTLE_CYCLES = 256;
  localparam int LOCK_CYCLES = 32;
  localparam int LOCK_WINDOWS = 4;
  localparam int PERSIST_CYCLES = 16;

  // Case stimulus and its margins
  localparam real TARGET_HZ = 900.0e6;
  localparam real TEMP_C = 27.0;
  // The end-band case of the review, N = 20 on a 52.75 MHz reference at 125 C,
  // with band 7 locking HYSTERESIS_ABOVE over the comparator's release point.
  localparam real END_TARGET_HZ = 1055.0e6;
  localparam real END_TEMP_C = 125.0;
  localparam real HYSTERESIS_ABOVE = 0.0044;
  localparam int STEP_BAND = 3;
  localparam real COUNT_MARGIN = 2.0 / 128.0;
  localparam real THRESHOLD_MARGIN = 0.02;
  localparam real UNREACHABLE_MARGIN = 0.15;
  // The fixed-lag case puts the target LAG_BELOW under band LAG_BAND + 1 at vmid.
  // It must stay over 1/129 for that band to count above 128, and with the
  // curves of model/nominal.params band 0 then locks 2 to 3 mV above the window
  // top at both supplies (bands 2, 4 and 6 lock just inside it at 1 %).
  localparam int LAG_BAND = 0;
  localparam real LAG_BELOW = 0.0085;

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_STATUS = 3'd1;
  localparam logic [2:0] ADDR_BAND = 3'd2;
  localparam logic [2:0] ADDR_MONITOR = 3'd3;
  localparam logic [2:0] ADDR_ID = 3'd4;

  localparam logic [7:0] STATUS_LOCK = 8'h01;
  localparam logic [7:0] STATUS_LOL = 8'h02;
  localparam logic [7:0] STATUS_REF_LOST = 8'h04;
  localparam logic [7:0] STATUS_DRIFT = 8'h08;
  localparam logic [7:0] STATUS_ERROR = 8'h10;
  localparam logic [7:0] STATUS_BUSY = 8'h20;

  // Design signals
  logic clk_ref;
  logic rst_n;
  logic fb;
  logic win_hi;
  logic win_lo;
  logic mon_cmp;
  logic [2:0] band;
  logic fast;
  logic [1:0] nsel;
  logic cp_en;
  logic preset;
  logic div_rstb;
  logic [5:0] mon_code;
  logic mon_swap;
  logic mon_clk;
  logic [2:0] addr;
  logic [7:0] wdata;
  logic wr;
  logic [7:0] rdata;
  logic lock;
  logic lol;
  logic drift;
  logic error;

  // Model signals
  logic model_fb;
  logic model_hi;
  logic model_lo;
  logic model_cmp;
  real vctrl;
  real phase_error;
  real temp_c;
  real freq_scale;

  // Stimulus overrides
  logic ref_running;
  logic synth_on;
  logic synth_fb;
  real synth_period;
  real synth_start;
  int synth_jitter;
  logic win_forced;
  logic forced_hi;
  logic forced_lo;
  int gap_mode;
  logic [2:0] gap_band;
  logic monitor_on;
  logic tb_cmp;
  real skew_deg;
  real offset_deg;
  logic fast_on_preset;
  logic ring_fast;
  real ref_half;
  logic chatter_on;
  logic chatter_hi;

  assign fb = synth_on ? synth_fb : model_fb;
  assign win_hi = win_forced ? forced_hi : model_hi;
  assign win_lo = win_forced ? forced_lo : model_lo;
  assign mon_cmp = monitor_on ? tb_cmp : model_cmp;

  // The ring's bypass can follow preset instead, as a bypass tied to preset would
  assign ring_fast = fast_on_preset ? preset : fast;

  // Force a window gap at gap_band
  always @* begin
    forced_hi = gap_mode == 1 ? band <= gap_band : gap_mode == 2 ? band < gap_band : gap_mode == 3 ? chatter_hi : 1'b0;
    forced_lo = gap_mode == 1 ? band > gap_band : gap_mode == 2 ? band >= gap_band : 1'b0;
  end

  // Chatter win_hi, one reference cycle low in every PERSIST_CYCLES
  int chatter_count;

  always @(negedge clk_ref) begin
    chatter_count = chatter_on ? (chatter_count + 1) % PERSIST_CYCLES : 0;
    chatter_hi = chatter_on && chatter_count != 0;
  end

  hopquad_analog analog (
    .\ref (clk_ref),
    .band(band),
    .nsel(nsel),
    .cp_en(cp_en),
    .preset(preset),
    .div_rstb(div_rstb),
    .fast(ring_fast),
    .temp_c(temp_c),
    .freq_scale(freq_scale),
    .fb(model_fb),
    .win_hi(model_hi),
    .win_lo(model_lo),
    .mon_cmp(model_cmp),
    .vctrl(vctrl),
    .phase_error(phase_error),
    .mon_clk(mon_clk),
    .mon_swap(mon_swap),
    .mon_code(mon_code),
    .lock(lock)
  );

  hopquad_ctrl dut (
    .clk_ref(clk_ref),
    .rst_n(rst_n),
    .fb(fb),
    .win_hi(win_hi),
    .win_lo(win_lo),
    .mon_cmp(mon_cmp),
    .band(band),
    .fast(fast),
    .nsel(nsel),
    .cp_en(cp_en),
    .preset(preset),
    .div_rstb(div_rstb),
    .mon_code(mon_code),
    .mon_swap(mon_swap),
    .mon_clk(mon_clk),
    .addr(addr),
    .wdata(wdata),
    .wr(wr),
    .rdata(rdata),
    .lock(lock),
    .lol(lol),
    .drift(drift),
    .error(error)
  );

  // Reference clock
  initial begin
    clk_ref = 1'b0;
    forever begin
      #(ref_half);
      clk_ref = ref_running ? !clk_ref : 1'b0;
    end
  end

  // Synthetic feedback clock
  // Jitter is drawn from a fixed seed, and every fourth edge lands exactly on
  // its nominal time to keep the simulator's own race in the case.
  int jitter_seed;
  int edge_index;
  real next_edge;
  real edge_time;

  initial begin
    synth_fb = 1'b0;
    jitter_seed = 7;
    forever begin
      @(posedge synth_on);
      next_edge = synth_start;
      edge_index = 0;
      while (synth_on) begin
        edge_time = next_edge;
        if (synth_jitter > 0 && edge_index % 4 != 0)
          edge_time = edge_time + $dist_uniform(jitter_seed, -synth_jitter, synth_jitter);
        if (edge_time > $realtime) #(edge_time - $realtime);
        synth_fb = 1'b1;
        #(synth_period / 2.0);
        synth_fb = 1'b0;
        next_edge = next_edge + synth_period;
        edge_index = edge_index + 1;
      end
    end
  end

  // Compare like the monitor, with an offset
  real ladder_deg;

  always @(posedge mon_clk) begin
    ladder_deg = 82.0 + 0.25 * mon_code;
    if (!mon_swap) tb_cmp <= 90.0 + skew_deg - ladder_deg + offset_deg > 0.0;
    else tb_cmp <= ladder_deg - 90.0 - skew_deg + offset_deg > 0.0;
  end

  // Bookkeeping
  string case_name;
  int model_failures;
  int model_flat_uses;
  int case_fast_misses;
  int case_checks;
  int case_misses;
  int cases_run;
  int total_failures;
  logic [OUTPUT_BITS-1:0] unknown_bits;
  logic [OUTPUT_BITS-1:0] outputs;

  assign outputs = {band, fast, nsel, cp_en, preset, div_rstb, mon_code, mon_swap, mon_clk,
                    rdata, lock, lol, drift, error};

  // Watch the bypass in start-up and the search, and for FAST_CYCLES after every band change
  int fast_misses = 0;
  int fast_owed = 0;

  always @(posedge clk_ref) begin
    if (fast_owed > 0) begin
      if (fast !== 1'b1) fast_misses = fast_misses + 1;
      fast_owed = fast_owed - 1;
    end
    if (rst_n === 1'b1 && (div_rstb === 1'b0 || (preset === 1'b1 && error === 1'b0)) && fast !== 1'b1)
      fast_misses = fast_misses + 1;
  end

  always @(band) begin
    #1;
    if (fast !== 1'b1) fast_misses = fast_misses + 1;
    fast_owed = FAST_CYCLES;
  end

  task automatic check(input logic ok, input string what);
    case_checks = case_checks + 1;
    if (ok !== 1'b1) begin
      case_misses = case_misses + 1;
      $display("miss %s: %s", case_name, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    model_failures = hopquad_model::failures;
    model_flat_uses = hopquad_model::flat_uses;
    case_fast_misses = fast_misses;
    case_checks = 0;
    case_misses = 0;
    synth_on = 1'b0;
    synth_jitter = 0;
    win_forced = 1'b0;
    gap_mode = 0;
    monitor_on = 1'b0;
    fast_on_preset = 1'b0;
    ref_running = 1'b1;
    freq_scale = 1.0;
    temp_c = 27.0;
    chatter_on = 1'b0;
    ref_half = REF_HALF;
  endtask

  task automatic end_case();
    check(hopquad_model::failures == model_failures,
          $sformatf("%0d model assertions failed", hopquad_model::failures - model_failures));
    check(hopquad_model::flat_uses == model_flat_uses,
          $sformatf("%0d uses of a band swept at one point", hopquad_model::flat_uses - model_flat_uses));
    check(fast_misses == case_fast_misses,
          $sformatf("fast low in %0d cycles of start-up, search or a band change's hold",
                    fast_misses - case_fast_misses));
    cases_run = cases_run + 1;
    total_failures = total_failures + case_misses;
    if (case_misses == 0) $display("case %s: pass, %0d checks", case_name, case_checks);
    else $display("case %s: miss, %0d of %0d checks failed", case_name, case_misses, case_checks);
    $fflush();
  endtask

  // Mark output bits that are not 0 or 1
  task automatic note_unknowns();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits[i] = 1'b1;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
  endtask

  task automatic write_register(input logic [2:0] where, input logic [7:0] value);
    @(negedge clk_ref);
    addr = where;
    wdata = value;
    wr = 1'b1;
    @(negedge clk_ref);
    wr = 1'b0;
    wdata = 8'h00;
  endtask

  task automatic read_register(input logic [2:0] where, output logic [7:0] value);
    @(negedge clk_ref);
    addr = where;
    #1000;
    value = rdata;
  endtask

  // Reset, then wait out the two cycles of the reset synchroniser
  task automatic apply_reset();
    @(negedge clk_ref);
    rst_n = 1'b0;
    cycles(4);
    @(negedge clk_ref);
    rst_n = 1'b1;
    cycles(2);
  endtask

  // Bounded waits, by reference cycles
  function automatic logic level_of(input int which);
    case (which)
      0: return lock;
      1: return error;
      2: return lol;
      3: return drift;
      4: return cp_en;
      5: return div_rstb;
      6: return fast;
      default: return 1'bx;
    endcase
  endfunction

  task automatic wait_level(input int which, input logic level, input int limit, output int waited);
    waited = 0;
    while (level_of(which) !== level && waited < limit) begin
      @(posedge clk_ref);
      waited = waited + 1;
    end
    #1;
  endtask

  task automatic calibrate(input string what, output int waited);
    wait_level(0, 1'b1, CALIBRATION_LIMIT, waited);
    check(lock === 1'b1, $sformatf("%s: no lock within %0d cycles", what, CALIBRATION_LIMIT));
  endtask

  // Check that lock and band hold
  task automatic hold_lock(input string what, input int count);
    logic [2:0] held_band;
    int dropped;
    int moved;
    held_band = band;
    dropped = 0;
    moved = 0;
    repeat (count) begin
      @(posedge clk_ref);
      if (lock !== 1'b1) dropped = dropped + 1;
      if (band !== held_band) moved = moved + 1;
    end
    check(dropped == 0, $sformatf("%s: lock low in %0d of %0d cycles", what, dropped, count));
    check(moved == 0, $sformatf("%s: band moved while locked", what));
  endtask

  // Note the band when the loop closes
  task automatic searched_band(output logic [2:0] found, output int waited);
    wait_level(4, 1'b1, CALIBRATION_LIMIT, waited);
    found = band;
  endtask

  // Derive the case stimulus from the model's curves
  real scale_search;
  real scale_step;
  real scale_top;
  real scale_bottom;
  real scale_high;
  real scale_low;
  int band_up;
  real model_skew;
  real model_offset;

  function automatic real ring(input int which, input real v);
    return hopquad_model::ring_frequency(which, v, TEMP_C);
  endfunction

  function automatic real hot_ring(input int which, input real v);
    return hopquad_model::ring_frequency(which, v, END_TEMP_C);
  endfunction

  task automatic derive_stimulus();
    real vmid;
    real window_point;
    wait (hopquad_model::loaded);
    vmid = hopquad_model::vmid;
    window_point = 0.5 * (vmid + hopquad_model::hi_off);

    // search midway between two bands, then a ring slowed so the target sits
    // inside the upper band's window and above the lower band's window
    band_up = STEP_BAND;
    scale_search = TARGET_HZ / $sqrt(ring(STEP_BAND, vmid) * ring(STEP_BAND + 1, vmid));
    scale_step = TARGET_HZ / ring(STEP_BAND + 1, window_point);

    // end bands, halfway between vmid and the window edge
    scale_top = TARGET_HZ / ring(7, window_point);
    scale_bottom = TARGET_HZ / ring(0, 0.5 * (vmid + hopquad_model::lo_off));

    // targets that band 7 or band 0 cannot reach at the rails
    // An end band that reaches the target outside its window locks there and
    // sets drift, so only a target beyond the supply ends in error.
    scale_high = (1.0 - UNREACHABLE_MARGIN) * TARGET_HZ / ring(7, hopquad_model::vdd);
    scale_low = (1.0 + UNREACHABLE_MARGIN) * TARGET_HZ / ring(0, 0.0);
  endtask

  // Cases
  logic [7:0] value;
  logic [7:0] previous;
  int waited;
  int edges;
  logic [2:0] found;
  logic [2:0] first_band;

  task automatic case_reset();
    begin_case("reset");
    unknown_bits = '0;
    rst_n = 1'b0;
    addr = 3'd0;
    wdata = 8'h00;
    wr = 1'b0;
    cycles(3);
    for (int a = 0; a < 8; a++) begin
      addr = a[2:0];
      #1000;
      note_unknowns();
    end
    check(div_rstb === 1'b0 && preset === 1'b1 && cp_en === 1'b0 && fast === 1'b1, "loop controls in reset");
    check(lock === 1'b0 && lol === 1'b0 && drift === 1'b0 && error === 1'b0, "flags in reset");
    check(band === 3'd0 && nsel === 2'b01, "band and nsel in reset");
    check(mon_clk === 1'b0 && mon_swap === 1'b0 && mon_code === 6'd32, "monitor outputs in reset");
    @(negedge clk_ref);
    rst_n = 1'b1;

    // walk every read address through start-up and the search
    for (int i = 0; i < STARTUP_CYCLES + 600; i++) begin
      @(negedge clk_ref);
      addr = i[2:0];
      #1000;
      note_unknowns();
      if (i == 40 || i == STARTUP_CYCLES - 4)
        check(div_rstb === 1'b0 && preset === 1'b1 && fast === 1'b1,
              $sformatf("start-up holds the divider, preset and bypass at cycle %0d", i));
      if (i == STARTUP_CYCLES + 36) check(div_rstb === 1'b1 && preset === 1'b1 && cp_en === 1'b0, "search at vmid");
    end
    check(unknown_bits == '0, $sformatf("unknown output bits %b", unknown_bits));
    end_case();
  endtask

  task automatic case_registers();
    begin_case("registers");
    apply_reset();

    read_register(ADDR_ID, value);
    check(value == 8'h51, $sformatf("ID reads %h", value));
    read_register(ADDR_CTRL, value);
    check(value == 8'h01, $sformatf("CTRL after reset reads %h", value));

    // CTRL fields, with start and clear reading as zero
    write_register(ADDR_CTRL, 8'h79);
    read_register(ADDR_CTRL, value);
    check(value == 8'h79, $sformatf("CTRL wrote 79, reads %h", value));
    write_register(ADDR_CTRL, 8'h86);
    read_register(ADDR_CTRL, value);
    check(value == 8'h02, $sformatf("CTRL wrote 86, reads %h", value));
    write_register(ADDR_CTRL, 8'h05);
    read_register(ADDR_CTRL, value);
    check(value == 8'h01, $sformatf("CTRL wrote 05, reads %h", value));

    // read-only registers ignore writes
    read_register(ADDR_STATUS, previous);
    write_register(ADDR_STATUS, 8'hff);
    read_register(ADDR_STATUS, value);
    check(value == previous && value == STATUS_BUSY, $sformatf("STATUS after write reads %h", value));
    read_register(ADDR_BAND, previous);
    write_register(ADDR_BAND, 8'hff);
    read_register(ADDR_BAND, value);
    check(value == previous, $sformatf("BAND after write reads %h", value));
    write_register(ADDR_ID, 8'h00);
    read_register(ADDR_ID, value);
    check(value == 8'h51, $sformatf("ID after write reads %h", value));
    for (int a = 5; a < 8; a++) begin
      write_register(a[2:0], 8'hff);
      read_register(a[2:0], value);
      check(value == 8'h00, $sformatf("address %0d reads %h", a, value));
    end

    // BAND follows the search
    wait_level(5, 1'b1, STARTUP_CYCLES, waited);
    cycles(60);
    read_register(ADDR_BAND, value);
    check(value == {5'b0, band} && band == 3'd4, $sformatf("BAND reads %h during the first try", value));

    // MONITOR starts on a write and reports valid
    monitor_on = 1'b1;
    skew_deg = 1.1;
    offset_deg = 0.3;
    write_register(ADDR_MONITOR, 8'h00);
    read_register(ADDR_MONITOR, value);
    check(value[7] == 1'b0, "MONITOR valid cleared by a write");
    cycles(200);
    read_register(ADDR_MONITOR, value);
    check(value[7] == 1'b1, "MONITOR valid within 200 cycles");
    check($signed(value[6:0]) >= 7 && $signed(value[6:0]) <= 9,
          $sformatf("MONITOR reads %0d eighths of a degree for 1.1 degrees", $signed(value[6:0])));
    end_case();
  endtask

  task automatic case_calibrate();
    int closed;
    begin_case("calibrate");
    apply_reset();
    searched_band(found, waited);
    calibrate("N = 18", closed);
    waited = waited + closed;
    $display("note: locked on band %0d after %0d cycles, %0d after the loop closed, vctrl %.3f V",
             band, waited, closed, vctrl);
    check(closed >= SETTLE_CYCLES + LOCK_WINDOWS * LOCK_CYCLES,
          $sformatf("lock %0d cycles after the loop closed, sooner than the settle time and %0d windows",
                    closed, LOCK_WINDOWS));
    read_register(ADDR_STATUS, value);
    check(value == STATUS_LOCK, $sformatf("STATUS reads %h when locked", value));
    read_register(ADDR_BAND, value);
    check(value == {5'b0, band}, "BAND reads the locked band");
    check(cp_en === 1'b1 && preset === 1'b0 && div_rstb === 1'b1, "loop closed when locked");
    hold_lock("N = 18", 2048);
    check(phase_error < 1.0e-9 && phase_error > -1.0e-9,
          $sformatf("phase error %.1f ps after 2048 locked cycles", phase_error * 1.0e12));
    end_case();
  endtask

  // Slow the ring as the loop closes, past the searched band's window
  task automatic case_step_up();
    begin_case("step_up");
    check(scale_search * ring(band_up, hopquad_model::vmid) <= TARGET_HZ * (1.0 - COUNT_MARGIN),
          "stimulus: the lower band is within two counts of the target in the search");
    check(scale_search * ring(band_up + 1, hopquad_model::vmid) >= TARGET_HZ * (1.0 + COUNT_MARGIN),
          "stimulus: the upper band is within two counts of the target in the search");
    check(scale_step * ring(band_up, hopquad_model::hi_on + THRESHOLD_MARGIN) < TARGET_HZ,
          "stimulus: the lower band reaches the target inside its window after the slow-down");
    freq_scale = scale_search;
    apply_reset();
    searched_band(first_band, waited);
    freq_scale = scale_step;
    check(first_band == band_up[2:0], $sformatf("search ends on band %0d, expected %0d", first_band, band_up));
    calibrate("first window step up", waited);
    check(band == band_up[2:0] + 3'd1, $sformatf("locked on band %0d, expected %0d", band, band_up + 1));
    check(drift === 1'b0 && error === 1'b0, "no drift or error after one step up");
    hold_lock("after the step", 512);
    end_case();
  endtask

  task automatic case_unreachable(input string name, input real scale, input logic [2:0] end_band);
    begin_case(name);
    freq_scale = scale;
    apply_reset();
    wait_level(1, 1'b1, CALIBRATION_LIMIT, waited);
    check(error === 1'b1, $sformatf("no error within %0d cycles", CALIBRATION_LIMIT));
    check(band == end_band, $sformatf("error on band %0d, expected %0d", band, end_band));
    cycles(512);
    check(error === 1'b1 && cp_en === 1'b0 && preset === 1'b1, "error holds with the pump off and preset on");
    check(lock === 1'b0, "no lock in error");
    read_register(ADDR_STATUS, value);
    check(value == STATUS_ERROR, $sformatf("STATUS reads %h in error", value));

    // leave the error by a start
    write_register(ADDR_CTRL, 8'h05);
    check(error === 1'b0 && div_rstb === 1'b0, "start does not leave the error");
    end_case();
  endtask

  task automatic case_end_band(input string name, input real scale, input logic [2:0] end_band);
    begin_case(name);
    if (end_band == 3'd7)
      check(scale * ring(7, hopquad_model::vmid) <= TARGET_HZ * (1.0 - COUNT_MARGIN),
            "stimulus: band 7 is within two counts of the target in the search");
    else
      check(scale * ring(1, hopquad_model::vmid) >= TARGET_HZ * (1.0 + COUNT_MARGIN),
            "stimulus: band 1 is within two counts of the target in the search");
    freq_scale = scale;
    apply_reset();
    calibrate(name, waited);
    check(band == end_band, $sformatf("locked on band %0d, expected %0d", band, end_band));
    check(error === 1'b0 && drift === 1'b0, "no error or drift at an end band");
    hold_lock(name, 512);
    end_case();
  endtask

  // Force a gap between two bands' windows
  task automatic case_window_gap();
    begin_case("window_gap");

    // up first, then back down
    apply_reset();
    searched_band(first_band, waited);
    gap_band = first_band == 3'd7 ? 3'd6 : first_band;
    gap_mode = 1;
    win_forced = 1'b1;
    wait_level(0, 1'b1, CALIBRATION_LIMIT, waited);
    check(lock === 1'b1, "no lock after a step up and back");
    check(band == gap_band + 3'd1, $sformatf("up and back ends on band %0d, expected %0d", band, gap_band + 1));
    check(drift === 1'b1 && error === 1'b0, "up and back sets drift without error");

    // down first, then back up
    win_forced = 1'b0;
    gap_mode = 0;
    apply_reset();
    searched_band(first_band, waited);
    gap_band = first_band == 3'd0 ? 3'd1 : first_band;
    gap_mode = 2;
    win_forced = 1'b1;
    wait_level(0, 1'b1, CALIBRATION_LIMIT, waited);
    check(lock === 1'b1, "no lock after a step down and back");
    check(band == gap_band - 3'd1, $sformatf("down and back ends on band %0d, expected %0d", band, gap_band - 1));
    check(drift === 1'b1 && error === 1'b0, "down and back sets drift without error");
    end_case();
  endtask

  // Align feedback edges to reference edges
  task automatic case_aligned_fb();
    begin_case("aligned_fb");
    win_forced = 1'b1;
    apply_reset();
    @(posedge clk_ref);
    synth_period = REF_PERIOD;
    synth_jitter = 40;
    synth_start = $realtime + REF_PERIOD;
    synth_on = 1'b1;
    wait_level(0, 1'b1, STARTUP_CYCLES + 3 * 136 + 256 + 5 * 32 + 8, waited);
    check(lock === 1'b1, $sformatf("aligned feedback: no lock within %0d cycles", waited));
    $display("note: aligned feedback locked after %0d cycles on band %0d", waited, band);
    check(band == 3'd7, $sformatf("aligned feedback reads 128 at every try, band %0d", band));
    hold_lock("aligned feedback", 64 * 32);
    check(lol === 1'b0, "no loss of lock with aligned feedback");
    end_case();
  endtask

  // Watch the loop controls stay closed
  logic controls_watched = 1'b0;
  int controls_moved = 0;

  always @(preset or div_rstb or cp_en)
    if (controls_watched && (preset !== 1'b0 || div_rstb !== 1'b1 || cp_en !== 1'b1))
      controls_moved = controls_moved + 1;

  task automatic case_ref_stop();
    logic [2:0] held_band;
    begin_case("ref_stop");
    apply_reset();
    calibrate("before the stop", waited);
    cycles(256);
    held_band = band;

    // stop, and count feedback edges until lock falls
    @(negedge clk_ref);
    ref_running = 1'b0;
    edges = 0;
    while (lock === 1'b1 && edges < 40) begin
      @(posedge fb);
      edges = edges + 1;
    end
    check(lock === 1'b0, "lock still high 40 feedback cycles after the reference stopped");
    check(edges >= 8 && edges <= 12, $sformatf("lock fell %0d feedback cycles after the stop", edges));
    $display("note: lock fell %0d feedback cycles after the reference stopped", edges);
    controls_watched = 1'b1;
    controls_moved = 0;
    #1000000;

    // read STATUS with the reference away, without waiting on its edges
    addr = ADDR_STATUS;
    #1000;
    value = rdata;
    $display("note: STATUS reads %h and lock %b during the outage", value, lock);
    check(value[0] === lock && (value & (STATUS_LOCK | STATUS_REF_LOST)) == STATUS_REF_LOST,
          $sformatf("STATUS reads %h during the outage, lock %b", value, lock));
    #1000000;
    check(lock === 1'b0, "lock low while the reference is away");

    // restart and read the sticky bits
    ref_running = 1'b1;
    cycles(16);
    read_register(ADDR_STATUS, value);
    check((value & (STATUS_LOCK | STATUS_LOL | STATUS_REF_LOST)) == (STATUS_LOL | STATUS_REF_LOST),
          $sformatf("STATUS reads %h after the reference returns", value));
    calibrate("after the reference returns", waited);
    controls_watched = 1'b0;
    check(controls_moved == 0,
          $sformatf("preset, div_rstb or cp_en left the closed loop %0d times through the loss and relock",
                    controls_moved));
    check(band == held_band, "band kept through the reference loss");
    write_register(ADDR_CTRL, 8'h81);
    read_register(ADDR_STATUS, value);
    check(value == STATUS_LOCK, $sformatf("STATUS reads %h after clear", value));
    end_case();
  endtask

  // Slow the feedback by a steady fraction after lock
  task automatic case_slip(input string name, input real error_fraction);
    int limit;
    int longest;
    int run;
    begin_case(name);
    apply_reset();
    calibrate("before the error", waited);
    cycles(256);
    synth_period = REF_PERIOD / (1.0 - error_fraction);
    @(posedge model_fb);
    synth_start = $realtime + synth_period;
    synth_on = 1'b1;
    limit = $rtoi(2.0 / error_fraction) + 64;
    wait_level(0, 1'b0, limit, waited);
    check(lock === 1'b0, $sformatf("lock held %0d cycles with a steady error", limit));
    check(lol === 1'b1, "loss of lock not flagged");
    $display("note: lock dropped %0d cycles after the error began", waited);

    // lock may return between slips, but never for long
    longest = 0;
    run = 0;
    repeat (4096) begin
      @(posedge clk_ref);
      run = lock === 1'b1 ? run + 1 : 0;
      if (run > longest) longest = run;
    end
    check(longest < limit, $sformatf("lock held %0d cycles at a stretch", longest));
    check(lol === 1'b1, "loss of lock flag cleared by itself");
    end_case();
  endtask

  task automatic case_nsel_change();
    begin_case("nsel_change");
    apply_reset();
    calibrate("N = 18", waited);
    write_register(ADDR_CTRL, 8'h01);
    hold_lock("same nsel written", 64);

    write_register(ADDR_CTRL, 8'h00);
    cycles(1);
    check(lock === 1'b0 && div_rstb === 1'b0 && preset === 1'b1, "no restart on a new nsel");
    check(nsel == 2'b00, "nsel not applied");
    calibrate("N = 16", waited);
    hold_lock("N = 16", 256);

    write_register(ADDR_CTRL, 8'h02);
    cycles(1);
    check(div_rstb === 1'b0, "no restart on the second nsel change");
    calibrate("N = 20", waited);
    hold_lock("N = 20", 256);
    read_register(ADDR_STATUS, value);
    check(value == STATUS_LOCK, $sformatf("STATUS reads %h after two changes", value));
    end_case();
  endtask

  // Skip the search with a manual band
  task automatic case_manual_band();
    logic [2:0] chosen;
    int moved;
    begin_case("manual_band");
    apply_reset();
    calibrate("search", waited);
    chosen = band;
    write_register(ADDR_CTRL, {1'b0, chosen, 1'b1, 1'b1, 2'b01});
    cycles(1);
    check(div_rstb === 1'b0, "start bit did not restart the sequence");
    moved = 0;
    while (div_rstb !== 1'b1 && moved < STARTUP_CYCLES + 36) begin
      @(posedge clk_ref);
      moved = moved + 1;
    end
    #1;
    check(band == chosen && cp_en === 1'b1 && preset === 1'b0, "loop not closed on the manual band after start-up");
    moved = 0;
    waited = 0;
    while (lock !== 1'b1 && waited < CALIBRATION_LIMIT) begin
      @(posedge clk_ref);
      waited = waited + 1;
      if (band !== chosen) moved = moved + 1;
    end
    check(lock === 1'b1, "no lock on the manual band");
    check(moved == 0, "band left the manual choice");
    read_register(ADDR_CTRL, value);
    check(value == {1'b0, chosen, 1'b1, 1'b0, 2'b01}, $sformatf("CTRL reads %h in manual mode", value));
    end_case();
  endtask

  task automatic case_reset_in_lock();
    begin_case("reset_in_lock");
    apply_reset();
    calibrate("before reset", waited);
    cycles(100);
    #3700;
    rst_n = 1'b0;
    #1000;
    note_unknowns();
    check(lock === 1'b0 && div_rstb === 1'b0 && preset === 1'b1 && cp_en === 1'b0,
          "reset does not reach the outputs at once");
    check(band === 3'd0 && error === 1'b0 && lol === 1'b0, "band or flags kept through reset");
    cycles(5);
    note_unknowns();
    @(negedge clk_ref);
    rst_n = 1'b1;
    calibrate("after reset", waited);
    check(unknown_bits == '0, $sformatf("unknown output bits %b", unknown_bits));
    end_case();
  endtask

  task automatic measure_monitor(input real skew, input real offset);
    real reading;
    skew_deg = skew;
    offset_deg = offset;
    write_register(ADDR_MONITOR, 8'h00);
    cycles(200);
    read_register(ADDR_MONITOR, value);
    reading = $signed(value[6:0]) * 0.125;
    check(value[7] === 1'b1, "reading not valid");
    check(reading - skew <= 0.25 && skew - reading <= 0.25,
          $sformatf("skew %.2f with offset %.2f reads %.3f degrees", skew, offset, reading));
  endtask

  // vctrl at which band b reaches the target, by bisection over the supply
  function automatic real lock_point(input int which, input real scale);
    real low, high, middle;
    low = 0.0;
    high = hopquad_model::vdd;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (scale * ring(which, middle) < TARGET_HZ) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // Put the target just below band b+1 at vmid, with b even, so that the last
  // search try clears band[0] on the edge that drops preset, and band b locks
  // above its window. A bypass that follows preset leaves the fixed share's
  // step to come at the window read and the band freezes on b, while the
  // logic's bypass lets the read step to b+1.
  task automatic case_fixed_lag();
    real scale;
    real vmid;
    real step;
    real lower_lock;
    real upper_lock;
    begin_case($sformatf("fixed_lag_%0dmv", $rtoi(hopquad_model::vdd * 1000.0 + 0.5)));
    vmid = hopquad_model::vmid;
    scale = TARGET_HZ / ((1.0 - LAG_BELOW) * ring(LAG_BAND + 1, vmid));
    lower_lock = lock_point(LAG_BAND, scale);
    upper_lock = lock_point(LAG_BAND + 1, scale);
    $display("note: vdd %.3f V, freq_scale %.5f, band %0d locks at %.4f V and band %0d at %.4f V, window %.4f to %.4f V",
             hopquad_model::vdd, scale, LAG_BAND, lower_lock, LAG_BAND + 1, upper_lock,
             hopquad_model::lo_on, hopquad_model::hi_on);
    check(scale * ring(LAG_BAND + 1, vmid) > TARGET_HZ * (1.0 + 1.0 / 128.0),
          "stimulus: the upper band counts above 128 in the search");
    check(scale * ring(LAG_BAND, vmid) <= TARGET_HZ * (1.0 - COUNT_MARGIN)
          && scale * ring(LAG_BAND + 2, vmid) >= TARGET_HZ * (1.0 + COUNT_MARGIN),
          "stimulus: the search's first two tries are two counts clear");
    check(lower_lock > hopquad_model::hi_on, "stimulus: the lower band locks above its window");
    check(upper_lock > hopquad_model::lo_off && upper_lock < hopquad_model::hi_off,
          "stimulus: the upper band locks inside its window");
    freq_scale = scale;

    // bypass on preset: the read comes with the fixed share's step still to come
    fast_on_preset = 1'b1;
    apply_reset();
    searched_band(found, waited);
    check(found == LAG_BAND[2:0], $sformatf("bypass on preset: search ends on band %0d", found));
    calibrate("bypass on preset", waited);
    check(band == LAG_BAND[2:0], $sformatf("bypass on preset: locked on band %0d, the read should miss the step",
                                           band));
    wait_level(3, 1'b1, 4 * CALIBRATION_LIMIT, waited);
    $display("note: bypass on preset: band %0d, vctrl %.4f V, drift %b after the fixed share settled",
             band, vctrl, drift);
    check(model_hi === 1'b1 && drift === 1'b1, "bypass on preset: vctrl does not end above the window");

    // the logic's bypass: the fixed share settles before the bypass opens
    fast_on_preset = 1'b0;
    apply_reset();
    searched_band(found, waited);
    #1;
    step = analog.ring.fixed - 1.0;
    check(found == LAG_BAND[2:0], $sformatf("search ends on band %0d", found));
    check(step > 0.05, $sformatf("fixed share %.4f of its band gain after the last try", 1.0 + step));
    check(fast === 1'b1, "fast low at the end of the search");
    wait_level(6, 1'b0, 4 * FAST_CYCLES, waited);
    $display("note: fixed share %.5f of its band gain after the last try, %.5f when fast falls",
             1.0 + step, analog.ring.fixed);
    check(analog.ring.fixed - 1.0 < 0.01 * step && 1.0 - analog.ring.fixed < 0.01 * step,
          $sformatf("fixed share %.5f of its band gain when fast falls", analog.ring.fixed));
    calibrate("fixed share lag", waited);
    $display("note: locked on band %0d after %0d more cycles, vctrl %.4f V", band, waited, vctrl);
    check(band == LAG_BAND[2:0] + 3'd1, $sformatf("locked on band %0d, expected %0d", band, LAG_BAND + 1));
    check(model_hi === 1'b0 && model_lo === 1'b0 && error === 1'b0 && drift === 1'b0,
          "vctrl outside the window, or error or drift, after lock");
    hold_lock("after the lag", 512);
    end_case();
  endtask

  task automatic case_monitor();
    begin_case("monitor");
    monitor_on = 1'b1;
    apply_reset();
    measure_monitor(3.3, 0.7);
    measure_monitor(-5.2, -0.9);
    measure_monitor(0.0, 0.45);
    measure_monitor(5.9, -1.3);
    measure_monitor(-0.6, 1.1);

    // the model's comparator, with the skew and offset of its parameter file
    monitor_on = 1'b0;
    measure_monitor(model_skew, model_offset);
    end_case();
  endtask

  // Slow the ring in small steps until vctrl leaves the window
  task automatic case_drift_after_lock();
    logic [2:0] held_band;
    real start_scale;
    begin_case("drift_after_lock");
    apply_reset();
    calibrate("before the ramp", waited);
    held_band = band;
    start_scale = freq_scale;
    for (int i = 1; i <= 100; i++) begin
      freq_scale = start_scale * (1.0 - 0.0012 * i);
      cycles(10);
    end
    wait_level(3, 1'b1, 1024, waited);
    $display("note: vctrl %.3f V after the ramp", vctrl);
    check(drift === 1'b1, "drift not set with vctrl outside the window");
    check(lock === 1'b1 && lol === 1'b0, "lock lost during the slow ramp");
    check(band == held_band, "band changed while locked");

    // clear, then look for drift low before the next window sets it again
    write_register(ADDR_CTRL, 8'h81);
    wait_level(3, 1'b0, LOCK_CYCLES, waited);
    check(drift === 1'b0, $sformatf("drift still set %0d cycles after clear", waited));
    end_case();
  endtask


  // Run fb fast by a steady fraction from reset, with the window forced inside
  // At 1.5 % the 32-cycle counts read 32 and 33 in turn, at 3.2 % they read 33,
  // so lock must never rise.
  task automatic case_fast_fb(input string name, input real error_fraction);
    int rose;
    int exact;
    begin_case(name);
    win_forced = 1'b1;
    freq_scale = TARGET_HZ / ring(0, hopquad_model::vmid);
    apply_reset();
    synth_period = REF_PERIOD / (1.0 + error_fraction);
    synth_start = $realtime + 0.25 * REF_PERIOD;
    synth_on = 1'b1;
    searched_band(found, waited);
    check(cp_en === 1'b1, "the loop never closed");
    check(found == 3'd0, $sformatf("fast feedback: search ends on band %0d", found));
    rose = 0;
    repeat (SETTLE_CYCLES + 64 * LOCK_CYCLES) begin
      @(posedge clk_ref);
      if (lock !== 1'b0) rose = rose + 1;
    end
    check(rose == 0, $sformatf("lock high in %0d cycles with fb %.1f %% fast", rose, 100.0 * error_fraction));
    check(error === 1'b0 && cp_en === 1'b1, "the loop left ACQUIRE");
    read_register(ADDR_STATUS, value);
    check(value == STATUS_BUSY, $sformatf("STATUS reads %h with fb fast", value));
    end_case();
  endtask

  // Feedback of exactly 129 counts in each 128-cycle try, one over the threshold
  task automatic case_count_129();
    begin_case("count_129");
    win_forced = 1'b1;
    freq_scale = TARGET_HZ / ring(0, hopquad_model::vmid);
    apply_reset();
    synth_period = REF_PERIOD * 128.0 / 129.0;
    synth_start = $realtime + 0.25 * REF_PERIOD;
    synth_on = 1'b1;
    searched_band(found, waited);
    check(cp_en === 1'b1, "the loop never closed");
    check(found == 3'd0, $sformatf("129 counts in every try: search ends on band %0d, expected 0", found));
    end_case();
  endtask

  // Chatter win_hi, never high for PERSIST_CYCLES in a row, while the loop closes
  task automatic case_window_chatter();
    logic [2:0] searched;
    int moved;
    begin_case("window_chatter");
    apply_reset();
    searched_band(searched, waited);
    check(cp_en === 1'b1, "the loop never closed");
    chatter_on = 1'b1;
    gap_mode = 3;
    win_forced = 1'b1;
    moved = 0;
    waited = 0;
    while (lock !== 1'b1 && waited < CALIBRATION_LIMIT) begin
      @(posedge clk_ref);
      waited = waited + 1;
      if (band !== searched) moved = moved + 1;
    end
    win_forced = 1'b0;
    chatter_on = 1'b0;
    gap_mode = 0;
    check(lock === 1'b1, "no lock with a chattering window");
    check(moved == 0, $sformatf("band left %0d for a window that never persisted", searched));
    check(drift === 1'b0 && error === 1'b0, "drift or error from a chattering window");
    hold_lock("after the chatter", 256);
    end_case();
  endtask

  // Band 7 locks inside the comparator's hysteresis after the loop's overshoot
  // latched win_hi. The ring is scaled so that band 7 reaches END_TARGET_HZ
  // HYSTERESIS_ABOVE over the release point, as in the review's ss 125 C run.
  real overshoot;

  real undershoot;

  always @(vctrl) if (cp_en === 1'b1 && vctrl > overshoot) overshoot = vctrl;
  always @(vctrl) if (cp_en === 1'b1 && vctrl < undershoot) undershoot = vctrl;

  task automatic case_band7_hysteresis();
    real scale;
    real lock_at;
    real low, high, middle;
    int closed;
    begin_case("band7_hysteresis");
    scale = END_TARGET_HZ / hot_ring(7, hopquad_model::hi_off + HYSTERESIS_ABOVE);
    low = 0.0;
    high = hopquad_model::vdd;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (scale * hot_ring(7, middle) < END_TARGET_HZ) low = middle;
      else high = middle;
    end
    lock_at = 0.5 * (low + high);
    $display("note: vdd %.3f V, %.0f C, reference %.3f MHz, freq_scale %.5f, band 7 locks at %.4f V, window top %.4f to %.4f V",
             hopquad_model::vdd, END_TEMP_C, END_TARGET_HZ / 20.0e6, scale, lock_at,
             hopquad_model::hi_off, hopquad_model::hi_on);
    check(lock_at > hopquad_model::hi_off && lock_at < hopquad_model::hi_on,
          "stimulus: band 7 locks inside the comparator's hysteresis");
    check(scale * hot_ring(7, hopquad_model::vmid) <= END_TARGET_HZ * (1.0 - COUNT_MARGIN),
          "stimulus: band 7 is within two counts of the target in the search");
    freq_scale = scale;
    temp_c = END_TEMP_C;
    ref_half = 0.5e12 * 20.0 / END_TARGET_HZ;

    // N = 20 by CTRL, which restarts the sequence
    apply_reset();
    write_register(ADDR_CTRL, 8'h02);
    overshoot = 0.0;
    searched_band(found, waited);
    check(found == 3'd7, $sformatf("search ends on band %0d, expected 7", found));
    overshoot = vctrl;
    calibrate("band 7 in the hysteresis", closed);
    $display("note: vctrl peaked at %.4f V after the loop closed, locked %0d cycles later at %.4f V, win_hi %b, drift %b",
             overshoot, closed, vctrl, model_hi, drift);
    check(overshoot > hopquad_model::hi_on, "stimulus: the overshoot does not set win_hi");
    check(model_hi === 1'b1, "stimulus: win_hi released before lock");
    check(band == 3'd7 && error === 1'b0, $sformatf("band %0d, error %b", band, error));
    check(drift === 1'b1, "drift not set after the end-band count");
    read_register(ADDR_STATUS, value);
    check(value == (STATUS_LOCK | STATUS_DRIFT), $sformatf("STATUS reads %h", value));
    hold_lock("band 7 in the hysteresis", 1024);
    end_case();
  endtask

  // Band 0 locks inside the comparator's hysteresis after the loop's undershoot
  // latched win_lo, at the nominal corner, with the lock point HYSTERESIS_ABOVE
  // under the release point.
  task automatic case_band0_hysteresis();
    real scale;
    real lock_at;
    int closed;
    begin_case("band0_hysteresis");
    scale = TARGET_HZ / ring(0, hopquad_model::lo_off - HYSTERESIS_ABOVE);
    lock_at = lock_point(0, scale);
    $display("note: vdd %.3f V, freq_scale %.5f, band 0 locks at %.4f V, window bottom %.4f to %.4f V",
             hopquad_model::vdd, scale, lock_at, hopquad_model::lo_on, hopquad_model::lo_off);
    check(lock_at > hopquad_model::lo_on && lock_at < hopquad_model::lo_off,
          "stimulus: band 0 locks inside the comparator's hysteresis");
    check(scale * ring(1, hopquad_model::vmid) >= TARGET_HZ * (1.0 + COUNT_MARGIN),
          "stimulus: band 1 is within two counts of the target in the search");
    freq_scale = scale;
    apply_reset();
    undershoot = hopquad_model::vdd;
    searched_band(found, waited);
    check(found == 3'd0, $sformatf("search ends on band %0d, expected 0", found));
    undershoot = vctrl;
    calibrate("band 0 in the hysteresis", closed);
    $display("note: vctrl fell to %.4f V after the loop closed, locked %0d cycles later at %.4f V, win_lo %b, drift %b",
             undershoot, closed, vctrl, model_lo, drift);
    check(undershoot < hopquad_model::lo_on, "stimulus: the undershoot does not set win_lo");
    check(model_lo === 1'b1, "stimulus: win_lo released before lock");
    check(band == 3'd0 && error === 1'b0, $sformatf("band %0d, error %b", band, error));
    check(drift === 1'b1, "drift not set after the end-band count");
    read_register(ADDR_STATUS, value);
    check(value == (STATUS_LOCK | STATUS_DRIFT), $sformatf("STATUS reads %h", value));
    hold_lock("band 0 in the hysteresis", 1024);
    end_case();
  endtask

  // Run every case, or the one that +case names
  string only;

  function automatic logic wanted(input string name);
    return only == "" || only == name;
  endfunction

  initial begin
    ref_running = 1'b1;
    cases_run = 0;
    total_failures = 0;
    if (!$value$plusargs("model_skew=%f", model_skew)) $fatal(1, "give +model_skew");
    if (!$value$plusargs("model_offset=%f", model_offset)) $fatal(1, "give +model_offset");
    derive_stimulus();
    if (!$value$plusargs("case=%s", only)) only = "";
    ref_half = REF_HALF;
    unknown_bits = '0;
    $display("plan: %0d cases", only == "" ? CASES : 1);
    $display("stimulus: band_up %0d, scale_search %.5f, scale_step %.5f, scale_top %.5f, scale_bottom %.5f",
             band_up, scale_search, scale_step, scale_top, scale_bottom);
    $display("stimulus: scale_high %.5f, scale_low %.5f, model_skew %.3f, model_offset %.3f",
             scale_high, scale_low, model_skew, model_offset);
    $fflush();

    if (wanted("reset")) case_reset();
    if (wanted("registers")) case_registers();
    if (wanted("calibrate")) case_calibrate();
    if (wanted("step_up")) case_step_up();
    if (wanted("unreachable_high")) case_unreachable("unreachable_high", scale_high, 3'd7);
    if (wanted("unreachable_low")) case_unreachable("unreachable_low", scale_low, 3'd0);
    if (wanted("band7_target")) case_end_band("band7_target", scale_top, 3'd7);
    if (wanted("band0_target")) case_end_band("band0_target", scale_bottom, 3'd0);
    if (wanted("band0_hysteresis")) case_band0_hysteresis();
    if (wanted("window_gap")) case_window_gap();
    if (wanted("window_chatter")) case_window_chatter();
    if (wanted("aligned_fb")) case_aligned_fb();
    if (wanted("count_129")) case_count_129();
    if (wanted("fast_fb_1p5")) case_fast_fb("fast_fb_1p5", 0.015);
    if (wanted("fast_fb_3p2")) case_fast_fb("fast_fb_3p2", 0.032);
    if (wanted("ref_stop")) case_ref_stop();
    if (wanted("slip_0p5")) case_slip("slip_0p5", 0.005);
    if (wanted("slip_1p5")) case_slip("slip_1p5", 0.015);
    if (wanted("nsel_change")) case_nsel_change();
    if (wanted("manual_band")) case_manual_band();
    if (wanted("reset_in_lock")) case_reset_in_lock();
    if (wanted("monitor")) case_monitor();
    if (wanted("drift_after_lock")) case_drift_after_lock();
    if (wanted("fixed_lag")) case_fixed_lag();

    // the end-band case runs only when named, with the ss 125 C parameters
    if (only == "band7_hysteresis") case_band7_hysteresis();
    if (cases_run == 0) $display("no case named %s", only);

    $display("summary: cases %0d, failures %0d, reset unknowns %0d",
             cases_run, total_failures, $countones(unknown_bits));
    $finish;
  end

  // Bound the run in simulated time
  initial begin
    #(20.0e9);
    $display("timeout: %0d cases finished", cases_run);
    $finish;
  end

endmodule
