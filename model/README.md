# hopquad real-number model

The model in `hopquad_analog.sv` stands for `circuits/hopquad.sp` around the control logic. It is event-driven SystemVerilog with real numbers, so it runs at the reference rate in Icarus Verilog 13 (`iverilog -g2012`) and takes well under a second for 10 µs of loop time. Every value in it comes from a parameter file that `hopquad.model` writes from block runs at one corner.

## Blocks

| Module | Stands for | Behaviour |
|---|---|---|
| `hopquad_pfd` | `pfd` | Tri-state detector. `up` rises on `ref`, `dn` on `fb`, and both clear `pfd_reset` after they overlap. Edges during the reset are lost. |
| `hopquad_pump` | `cp` | While `cp_en` is high, the measured `Iup(vctrl)` or `Idn(vctrl)` flows while `up` or `dn` is high alone. When both are high the cycle's skew is known, and over their overlap the pump delivers the rest of the cycle's net charge from the measured charge table against skew (below). |
| `hopquad_filter` | `lpf` and the preset gate | R in series with C1, and C2 across, solved exactly between events. While `preset` is high, both capacitors settle toward `vmid` through `preset_r`. The state is also advanced every 1 ns so that the ring sees `vctrl` move. |
| `hopquad_ring` | `vi` and `ring` | Frequency from the band's tuning curve, interpolated in log frequency against `vctrl` and linearly in temperature, times `freq_scale`, and scaled by the lag of the ring current's fixed share after a band change (below). |
| `hopquad_dividers` | `div2` and `divn` | Counts ring cycles in the phase domain and toggles `fb` every 8, 9 or 10 of them, so `fb` runs at f/16, f/18 or f/20. The frequency is held between updates of `vctrl`, and each edge is scheduled exactly for the frequency in force. `div_rstb` low holds `fb` low and clears the count. |
| `hopquad_window` | `wincomp` | `win_hi` is set above `hi_on` and cleared below `hi_off`. `win_lo` is set below `lo_on` and cleared above `lo_off`. |
| `hopquad_monitor` | `monitor` | Ideal quadrature of 90° plus `monitor_skew_deg`, compared on `mon_clk` with the ladder at 82° + 0.25°·code. `mon_swap` exchanges the inputs, so the offset `monitor_offset_deg` changes sign and the decision inverts. |

The ring current is the band gain times the sum of the V-I current and `ib_ring`. After a band change the tuning share follows at once, while the gain g of the fixed share follows the band's gain G with a first-order lag:

- I / I_settled = (1 − `fixed_share`) + `fixed_share` · g / G
- f = f_curve(band, `vctrl`) · (I / I_settled)^`ring_exponent`
- dg/dt = (G − g) / τ, with τ = `fixed_tau_fast` while `fast` is high and `fixed_tau_slow` while it is low

The gain ratio of two bands is taken from their tuning curves at the present `vctrl` and temperature, G_a / G_b = (f_a / f_b)^(1/`ring_exponent`). The frequency is updated every 1 ns while the lag lasts, because the dividers hold it between updates. A band that comes out of an unknown value (before the first reset) starts settled.

## Pump

The pump is one table of its net charge a cycle against the skew t_fb − t_ref at the detector's inputs, measured at one `vctrl` (`skew_vctrl`), and one table of its net charge at zero skew against `vctrl` (`offset`). Every comparison uses both, whatever the step, so there is no separate pump gain. A cycle of skew s at `vctrl` v carries

- Q(s, v) = Q0(v) + (T(s) − T(0)) · I(v) / I(`skew_vctrl`)

where T is the skew table, Q0 the zero-skew charge and I the DC current of the longer pulse: `Iup` for s > 0 and `Idn` for s < 0. The up or down current flows for the single pulse, and the overlap of `up` and `dn` delivers Q(s, v) less that pulse's charge at the DC current, so a cycle at steady `vctrl` carries Q(s, v) exactly.

Beyond its ends the skew table goes on linearly with the DC current at `skew_vctrl` (`Iup` above, `Idn` below), which is what the pump delivers once one pulse clearly outlasts the other. Acquisition and cycle slips take the skew there. The bench measures the table from 150 ps below to 150 ps above its estimate of the zero-charge point, so the 100 ps and the 10 to 20 ps steps from lock and their overshoot stay inside it.

Outside the span of the `offset` points, Q0 is scaled in the same way from its end point, with `Iup` for a positive charge and `Idn` for a negative one. Both currents fall to zero at the rail they drive toward, so the charge does too, and `vctrl` stays inside the supply when the loop rails (band 0 at N = 18 on `nominal.params` is a unit test). The currents never reverse in the model, even where the measured table shows a leakage of the other sign.

Note that a tuning curve is extended beyond its swept span with its end segments, so the ring keeps its gain when `vctrl` overshoots. A band that was swept at one point only holds that frequency, and each use of it more than 20 mV away is counted in `hopquad_model::flat_uses`.

## Ports

The port order is fixed. `ref` is a keyword of SystemVerilog, so the port is the escaped name `\ref ` (connect it as `.\ref (clock)`, with the space).

| Port | Direction | Meaning |
|---|---|---|
| `\ref ` | input logic | 50 MHz reference as the logic sees it |
| `band[2:0]`, `nsel[1:0]`, `cp_en`, `preset`, `div_rstb` | input logic | loop controls from `hopquad_ctrl` |
| `fast` | input logic | bypass of the ring's fixed-share filter from `hopquad_ctrl` (low when left open) |
| `temp_c` | input real | die temperature in °C (27 when left open) |
| `freq_scale` | input real | multiplies the ring frequency (1.0 when left open) |
| `fb` | output logic | feedback clock |
| `win_hi`, `win_lo` | output logic | window comparator outputs |
| `mon_cmp` | output logic | monitor comparator |
| `vctrl` | output real | control voltage |
| `phase_error` | output real | t_fb − t_ref in seconds of the latest pair of edges, set at the later edge of the pair, so it is negative while `fb` leads (the sign of `hopquad.measure.pair_offsets`) |
| `mon_clk`, `mon_swap`, `mon_code[5:0]` | input logic | monitor controls (low and code 0 when left open) |
| `lock` | input logic | the logic's lock flag, for the band assertion (low when left open) |

## Checks

The model counts its own failures in `hopquad_model::failures` and prints each one with `$error`:
- `vctrl` must stay inside the supply (10 mV of margin). The pump current and the charge of each overlap follow `vctrl`, so the measured compliance holds it there.
- `band` must never change while `lock` is asserted. The check is made 1 ps after the change, because a reset clears both in the same time step.

A testbench should read both counters at the end and fail on any count above zero. The loader stops the run with `$fatal` on a missing file, an unknown key, a line with the wrong number of values, a table that does not rise in `vctrl`, or a missing value.

## Parameter file

The file is named by the plusarg `+model_params=PATH` and read at time zero. Lines starting with `#` are comments. Values are in SI units.

| Key | Values | Meaning |
|---|---|---|
| `vdd` | V | supply |
| `pfd_reset` | s | overlap of `up` and `dn` at zero phase error |
| `skew_vctrl` | V | `vctrl` of the skew table |
| `filter_r`, `filter_c1`, `filter_c2` | Ω, F, F | filter, fitted to the AC impedance of `vctrl` with every block that loads it, so `filter_c2` includes the device load |
| `preset_r`, `vmid` | Ω, V | preset path and its voltage |
| `hi_on`, `hi_off`, `lo_on`, `lo_off` | V | comparator thresholds |
| `fixed_share` | | share of `ib_ring` in the settled ring current |
| `ring_exponent` | | exponent of the ring frequency against the ring current |
| `fixed_tau_slow`, `fixed_tau_fast` | s | time constants of the fixed share's gain with `fast` low and high |
| `monitor_skew_deg`, `monitor_offset_deg` | ° | optional, 0 when absent |
| `pump` | vctrl, Iup, Idn | pump currents, one line a point, both positive |
| `offset` | vctrl, charge | net pump charge a cycle at zero skew, positive into `vctrl`, moved by one amount so that it equals the skew table's at `skew_vctrl` |
| `skew` | skew, charge | net pump charge a cycle against t_fb − t_ref in s at `skew_vctrl`, rising in skew and in charge and spanning zero skew |
| `curve` | band, temperature, vctrl, frequency | tuning curve points, one line a point |

`nominal.params` is the file for tt, 1.2 V and 27 °C with every band swept over the control range, and `low_supply.params` is the same at 1.14 V. `make model-nominal` writes both (`python3 -m hopquad.model --nominal` and `--low-supply`), and each says so in its first line. Regenerate them after a change to the circuits. `ss_125.params` is the file that the `model` bench wrote at ss and 125 °C in `signoff sim signoff/hopquad.toml model --corner ss` on commit 545a581, copied unchanged for the logic bench's band 7 hysteresis case. No target writes it, so copy it again from a new sign-off run after a change to the circuits.

The four ring lag values are not measured yet. Every parameter file takes them from `RING_LAG` in `hopquad/model.py`, and a comment line in the file says so. They are the design values of the ring's fixed-share filter: a share of 0.68, an exponent of 0.62 (0.56 to 0.68 was measured in band 3 at ss), 10.4 µs for the 520 kΩ and 20 pF filter, and 60 ns for the bypassed node, which settles in C/gm (41 ns at band 4 and 74 ns at band 0). Replace them when the ring bench measures them.

## Running it

`python3 -m hopquad.model` is the `model` bench. At its corner and temperature it runs the pump, filter, window and oscillator block benches, writes `model.params` into its run folder, and runs `loop_tb.sv` (the model alone from a preset) and `calibration_tb.sv` (the model with `rtl/hopquad_ctrl.sv`). `calibration_tb.sv` also prints `vctrl` less `vmid` at the start and end of the search's first count, which shows whether the start-up let the preset settle, and the bench logs it with each calibration. `make model CORNER=ss TEMP=-40` runs it with its own run folder under `build/model/`. `loop_tb.sv` can also step the band once (`+band_to=B +band_at_ps=T`, with `+fast=1` for the bypass), which the unit tests use to check the lag against its equations.

The pump runs drive `fb` as the loop bench's behavioural divider does, with a 130 ps rise time unless the caller gives the one it measured, because the pump's zero-charge point follows the `fb` edge (about 30 ps further out at ss on the divider's edge than on a squared one). The pump's net charge a cycle is measured at zero skew at each offset level, and at 15 skews from 150 ps below to 150 ps above 0.7 of minus its DC offset at the middle level, which is the skew table. The bench prints the table's gain (its slope over the DC up current) at the zero-charge point (`pump_gain`), at zero skew (`pump_gain_zero_skew`) and as the mean over 100 ps above the zero-charge point (`pump_gain_step_100ps`), and the K/f at the lock point of each bandwidth case (`kf_per_v`).

For a comparison with the transistor loop, `hopquad.model.phase_step(setup, band, n, vlock, step_s, stop_s, curve=None, fb_edge=...)` fits the model at the setup's corner with the same pump table for any step, presets C1 and C2 to `vlock`, lines the reference up with `fb`, delays the reference by `step_s` from the first pumped edge on, and returns the reference times (zero at the first stepped edge) and the offsets t_fb − t_ref up to `stop_s`. Within one bench run it fits the blocks once for each preset, so a second step from the same preset costs no block runs. `make model-compare` runs it against the committed tt settling run in `tests/cases/loop/settling_tt.txt` on the 100 ps step and on a 15 ps step, and prints the model error on the 100 ps step (`case_model_error_pct`) and the largest difference of the two model responses, each less an unstepped run from the same preset and as a share of its own step (`case_step_shape_pct`).
