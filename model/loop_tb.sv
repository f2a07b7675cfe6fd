// hopquad model loop testbench

`timescale 1ps/1fs

module loop_tb;
  localparam real PERIOD = 20000.0;

  logic clock, cp_en, div_rstb, fast;
  logic [2:0] band;
  logic [1:0] nsel;
  logic fb, win_hi, win_lo, mon_cmp;
  real vctrl, phase_error, temp_c, freq_scale;
  real first, step, enable_at, release_at, stop, band_at;
  int step_edge, band_code, nsel_code, out, band_to, fast_code;
  string path;

  hopquad_analog dut (
    .\ref (clock), .band(band), .nsel(nsel), .cp_en(cp_en), .preset(1'b0), .div_rstb(div_rstb),
    .fast(fast), .temp_c(temp_c), .freq_scale(freq_scale), .fb(fb), .win_hi(win_hi), .win_lo(win_lo),
    .mon_cmp(mon_cmp), .vctrl(vctrl), .phase_error(phase_error)
  );

  // read the case
  initial begin
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "loop_tb: give +band");
    if (!$value$plusargs("nsel=%d", nsel_code)) $fatal(1, "loop_tb: give +nsel");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "loop_tb: give +out");
    if (!$value$plusargs("stop_ps=%f", stop)) $fatal(1, "loop_tb: give +stop_ps");
    if (!$value$plusargs("temp_c=%f", temp_c)) temp_c = 27.0;
    if (!$value$plusargs("freq_scale=%f", freq_scale)) freq_scale = 1.0;
    if (!$value$plusargs("first_ps=%f", first)) first = PERIOD;
    if (!$value$plusargs("step_ps=%f", step)) step = 0.0;
    if (!$value$plusargs("step_edge=%d", step_edge)) step_edge = 1 << 30;
    if (!$value$plusargs("enable_ps=%f", enable_at)) enable_at = 0.0;
    if (!$value$plusargs("release_ps=%f", release_at)) release_at = 0.0;
    if (!$value$plusargs("band_to=%d", band_to)) band_to = band_code;
    if (!$value$plusargs("band_at_ps=%f", band_at)) band_at = 0.0;
    if (!$value$plusargs("fast=%d", fast_code)) fast_code = 0;
    band = band_code;
    fast = fast_code != 0;
    nsel = nsel_code;
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "loop_tb: cannot write %s", path);
    $display("loop_tb: band %0d, nsel %0d, %g C, first edge %g ps, step %g ps from edge %0d",
             band_code, nsel_code, temp_c, first, step, step_edge);
  end

  // step the band once
  initial begin
    #1;
    if (band_to != band_code) begin
      if (band_at > $realtime) #(band_at - $realtime);
      band = band_to;
    end
  end

  // release the divider and enable the pump
  initial begin
    div_rstb = 1'b0;
    cp_en = 1'b0;
    #1;
    if (release_at > $realtime) #(release_at - $realtime);
    div_rstb = 1'b1;
  end

  initial begin
    #1;
    if (enable_at > $realtime) #(enable_at - $realtime);
    cp_en = 1'b1;
  end

  // drive the reference, stepped from one edge on
  initial begin
    real edge_at;
    clock = 1'b0;
    #1;
    for (int k = 0; ; k++) begin
      edge_at = first + k * PERIOD + (k >= step_edge ? step : 0.0);
      if (edge_at > stop) break;
      #(edge_at - $realtime) clock = 1'b1;
      #(PERIOD / 2.0) clock = 1'b0;
    end
  end

  // log feedback edges and ref-to-fb pairs
  always @(posedge fb) $fdisplay(out, "fb %.6e %.6e", $realtime * 1e-12, vctrl);
  always @(dut.pairs) $fdisplay(out, "pair %.6e %.6e %.6e", dut.ref_time * 1e-12, phase_error, vctrl);

  initial begin
    #1;
    #(stop - $realtime);
    $fclose(out);
    $display("loop_tb: done pairs %0d failures %0d flat_uses %0d", dut.pairs,
             hopquad_model::failures, hopquad_model::flat_uses);
    $finish;
  end
endmodule
