// model pump charge testbench

`timescale 1ps/1fs

module pump_tb;
  import hopquad_model::*;

  localparam real PERIOD = 20000.0;

  logic clock, fb, up, dn;
  real vctrl, current, skew, charge, last, held;
  int cycles;
  string path;

  hopquad_pfd pfd (.\ref (clock), .fb(fb), .up(up), .dn(dn));
  hopquad_pump pump (.up(up), .dn(dn), .enable(1'b1), .vctrl(vctrl), .current(current));

  // read the case and the parameters
  initial begin
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "pump_tb: give +model_params");
    if (!$value$plusargs("vctrl=%f", vctrl)) $fatal(1, "pump_tb: give +vctrl");
    if (!$value$plusargs("skew_ps=%f", skew)) $fatal(1, "pump_tb: give +skew_ps");
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 4;
    load(path);
  end

  // integrate the pump current
  initial begin
    charge = 0.0;
    last = 0.0;
    held = 0.0;
  end

  always @(current) begin
    charge += held * ($realtime - last) * 1e-12;
    last = $realtime;
    held = current;
  end

  // ref on a 20 ns grid and fb skew later, a quarter period in
  initial begin
    clock = 1'b0;
    fb = 1'b0;
    for (int k = 1; k <= cycles; k++) begin
      fork
        begin #(k * PERIOD + PERIOD / 4.0 - $realtime) clock = 1'b1; #(PERIOD / 2.0) clock = 1'b0; end
        begin #(k * PERIOD + PERIOD / 4.0 + skew - $realtime) fb = 1'b1; #(PERIOD / 2.0) fb = 1'b0; end
      join
    end
    #((cycles + 1) * PERIOD - $realtime);
    charge += held * ($realtime - last) * 1e-12;
    $display("pump_tb: charge %.9e per cycle over %0d cycles, failures %0d", charge / cycles, cycles,
             failures);
    $finish;
  end
endmodule
