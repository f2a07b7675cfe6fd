// hopquad model calibration testbench

`timescale 1ps/1fs

module calibration_tb;
  localparam real PERIOD = 20000.0;

  logic clock, rst_n, wr;
  logic [2:0] addr, band;
  logic [7:0] wdata, rdata;
  logic [1:0] nsel;
  logic [5:0] mon_code;
  logic cp_en, preset, div_rstb, fast, mon_swap, mon_clk;
  logic lock, lol, drift, error;
  logic fb, win_hi, win_lo, mon_cmp;
  real vctrl, phase_error, temp_c, freq_scale, start_temp, ramp_to, ramp_us;
  int nsel_code, limit, cycles, out;
  string path;

  hopquad_ctrl ctrl (
    .clk_ref(clock), .rst_n(rst_n), .fb(fb), .win_hi(win_hi), .win_lo(win_lo), .mon_cmp(mon_cmp),
    .band(band), .fast(fast), .nsel(nsel), .cp_en(cp_en), .preset(preset), .div_rstb(div_rstb),
    .mon_code(mon_code), .mon_swap(mon_swap), .mon_clk(mon_clk),
    .addr(addr), .wdata(wdata), .wr(wr), .rdata(rdata),
    .lock(lock), .lol(lol), .drift(drift), .error(error)
  );

  hopquad_analog dut (
    .\ref (clock), .band(band), .nsel(nsel), .cp_en(cp_en), .preset(preset), .div_rstb(div_rstb),
    .fast(fast), .temp_c(temp_c), .freq_scale(freq_scale), .fb(fb), .win_hi(win_hi), .win_lo(win_lo),
    .mon_cmp(mon_cmp), .vctrl(vctrl), .phase_error(phase_error),
    .mon_clk(mon_clk), .mon_swap(mon_swap), .mon_code(mon_code), .lock(lock)
  );

  initial begin
    clock = 1'b0;
    forever begin
      #(PERIOD / 2.0) clock = 1'b1;
      #(PERIOD / 2.0) clock = 1'b0;
    end
  end

  always @(dut.pairs) if (out != 0) $fdisplay(out, "pair %.6e %.6e %.6e %.2f",
                                               dut.ref_time * 1e-12, phase_error, vctrl, temp_c);

  // Report vctrl over the search's first count
  real count_start;

  initial begin
    @(posedge ctrl.measuring);
    count_start = vctrl - hopquad_model::vmid;
    @(negedge ctrl.measuring);
    $display("calibration_tb: first count vctrl %+.6f to %+.6f V from vmid", count_start,
             vctrl - hopquad_model::vmid);
  end

  task automatic write_ctrl(logic [7:0] value);
    @(negedge clock);
    addr = 3'd0;
    wdata = value;
    wr = 1'b1;
    @(negedge clock);
    wr = 1'b0;
  endtask

  task automatic report(string label);
    $display("calibration_tb: %s band %0d lock %b error %b drift %b vctrl %.5f hi %b lo %b cycles %0d temp %.2f time %.6e",
             label, band, lock, error, drift, vctrl, win_hi, win_lo, cycles, temp_c, $realtime * 1e-12);
  endtask

  initial begin
    // read the case
    if (!$value$plusargs("nsel=%d", nsel_code)) $fatal(1, "calibration_tb: give +nsel");
    if (!$value$plusargs("temp_c=%f", start_temp)) start_temp = 27.0;
    if (!$value$plusargs("freq_scale=%f", freq_scale)) freq_scale = 1.0;
    if (!$value$plusargs("limit=%d", limit)) limit = 4000;
    if (!$value$plusargs("ramp_us=%f", ramp_us)) ramp_us = 0.0;
    if (!$value$plusargs("ramp_to=%f", ramp_to)) ramp_to = start_temp;
    out = 0;
    if ($value$plusargs("out=%s", path)) begin
      out = $fopen(path, "w");
      if (out == 0) $fatal(1, "calibration_tb: cannot write %s", path);
    end
    temp_c = start_temp;
    $display("calibration_tb: nsel %0d at %g C", nsel_code, start_temp);

    // reset, then start the search for the chosen ratio
    rst_n = 1'b0;
    wr = 1'b0;
    addr = 3'd0;
    wdata = 8'd0;
    repeat (5) @(posedge clock);
    rst_n = 1'b1;
    repeat (2) @(posedge clock);
    write_ctrl({5'b00001, 1'(nsel_code >> 1), 1'(nsel_code)} | 8'h04);

    // wait for lock or error, bounded by a cycle count
    cycles = 0;
    while (!lock && !error && cycles < limit) begin
      @(posedge clock);
      cycles++;
    end
    report("search");
    repeat (100) @(posedge clock);
    cycles += 100;
    report("settled");

    // Ramp the die temperature once per reference cycle, up and back
    if (ramp_us > 0.0) begin
      int steps;
      steps = $rtoi(ramp_us * 1e6 / PERIOD);
      for (int k = 1; k <= steps; k++) begin
        @(posedge clock);
        temp_c = start_temp + (ramp_to - start_temp) * k / steps;
      end
      report("hot");
      for (int k = steps - 1; k >= 0; k--) begin
        @(posedge clock);
        temp_c = start_temp + (ramp_to - start_temp) * k / steps;
      end
      repeat (100) @(posedge clock);
      report("ramped");
    end

    if (out != 0) $fclose(out);
    $display("calibration_tb: done pairs %0d failures %0d flat_uses %0d", dut.pairs,
             hopquad_model::failures, hopquad_model::flat_uses);
    $finish;
  end
endmodule
