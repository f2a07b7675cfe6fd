// start-up hold parameter as the control logic declares it

module startup_hold_case #(
  parameter int STARTUP_CYCLES = 1536,
  parameter int GUARD_CYCLES = 8
) ();
endmodule
