// hopquad real-number model

`timescale 1ps/1fs

package hopquad_model;

  localparam int BANDS = 8;
  localparam int TEMPS = 4;
  localparam int POINTS = 24;
  localparam int TABLE = 64;

  // block values, SI units
  real vdd;
  real pfd_reset;
  real skew_vctrl;
  real filter_r, filter_c1, filter_c2;
  real preset_r, vmid;
  real hi_on, hi_off, lo_on, lo_off;
  real monitor_skew_deg, monitor_offset_deg;
  real fixed_share, ring_exponent, fixed_tau_slow, fixed_tau_fast;

  // pump currents and net charge at zero phase error against vctrl, and net
  // charge against the ref-to-fb skew at skew_vctrl
  int pump_count, offset_count, skew_count;
  real pump_v[TABLE], pump_up[TABLE], pump_down[TABLE];
  real offset_v[TABLE], offset_q[TABLE];
  real skew_s[TABLE], skew_q[TABLE];

  // tuning curve of each band at each fitted temperature
  int temp_count;
  real curve_temp[TEMPS];
  int temp_order[TEMPS];
  int curve_count[BANDS][TEMPS];
  real curve_v[BANDS][TEMPS][POINTS], curve_f[BANDS][TEMPS][POINTS];

  bit loaded;
  int failures, flat_uses;

  function automatic int temp_index(real temp);
    for (int k = 0; k < temp_count; k++)
      if (curve_temp[k] == temp) return k;
    if (temp_count == TEMPS) $fatal(1, "hopquad_model: more than %0d curve temperatures", TEMPS);
    curve_temp[temp_count] = temp;
    temp_count++;
    return temp_count - 1;
  endfunction

  function automatic void require(bit found, string key);
    if (!found) $fatal(1, "hopquad_model: parameter file has no %s", key);
  endfunction

  // Read the parameter file written by hopquad.model
  function automatic void load(string path);
    int fd, fields, band, index, line_number;
    string line, key;
    real a, b, c, d;
    bit [15:0] seen;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "hopquad_model: cannot open %s", path);
    seen = 0;
    line_number = 0;
    monitor_skew_deg = 0.0;
    monitor_offset_deg = 0.0;
    while ($fgets(line, fd)) begin
      line_number++;
      key = "";
      if ($sscanf(line, "%s", key) != 1 || key.len() == 0 || key[0] == "#") continue;
      if (key == "vdd") begin fields = $sscanf(line, "%s %f", key, vdd); seen[0] = 1; end
      else if (key == "pfd_reset") begin fields = $sscanf(line, "%s %f", key, pfd_reset); seen[1] = 1; end
      else if (key == "skew_vctrl") begin fields = $sscanf(line, "%s %f", key, skew_vctrl); seen[11] = 1; end
      else if (key == "filter_r") begin fields = $sscanf(line, "%s %f", key, filter_r); seen[2] = 1; end
      else if (key == "filter_c1") begin fields = $sscanf(line, "%s %f", key, filter_c1); seen[3] = 1; end
      else if (key == "filter_c2") begin fields = $sscanf(line, "%s %f", key, filter_c2); seen[4] = 1; end
      else if (key == "preset_r") begin fields = $sscanf(line, "%s %f", key, preset_r); seen[5] = 1; end
      else if (key == "vmid") begin fields = $sscanf(line, "%s %f", key, vmid); seen[6] = 1; end
      else if (key == "hi_on") begin fields = $sscanf(line, "%s %f", key, hi_on); seen[7] = 1; end
      else if (key == "hi_off") begin fields = $sscanf(line, "%s %f", key, hi_off); seen[8] = 1; end
      else if (key == "lo_on") begin fields = $sscanf(line, "%s %f", key, lo_on); seen[9] = 1; end
      else if (key == "lo_off") begin fields = $sscanf(line, "%s %f", key, lo_off); seen[10] = 1; end
      else if (key == "fixed_share") begin fields = $sscanf(line, "%s %f", key, fixed_share); seen[12] = 1; end
      else if (key == "ring_exponent") begin fields = $sscanf(line, "%s %f", key, ring_exponent); seen[13] = 1; end
      else if (key == "fixed_tau_slow") begin fields = $sscanf(line, "%s %f", key, fixed_tau_slow); seen[14] = 1; end
      else if (key == "fixed_tau_fast") begin fields = $sscanf(line, "%s %f", key, fixed_tau_fast); seen[15] = 1; end
      else if (key == "monitor_skew_deg") fields = $sscanf(line, "%s %f", key, monitor_skew_deg);
      else if (key == "monitor_offset_deg") fields = $sscanf(line, "%s %f", key, monitor_offset_deg);
      else if (key == "pump") begin
        fields = $sscanf(line, "%s %f %f %f", key, a, b, c) - 2;
        if (pump_count == TABLE) $fatal(1, "hopquad_model: over %0d pump points", TABLE);
        pump_v[pump_count] = a;
        pump_up[pump_count] = b;
        pump_down[pump_count] = c;
        pump_count++;
      end
      else if (key == "offset") begin
        fields = $sscanf(line, "%s %f %f", key, a, b) - 1;
        if (offset_count == TABLE) $fatal(1, "hopquad_model: over %0d offset points", TABLE);
        offset_v[offset_count] = a;
        offset_q[offset_count] = b;
        offset_count++;
      end
      else if (key == "skew") begin
        fields = $sscanf(line, "%s %f %f", key, a, b) - 1;
        if (skew_count == TABLE) $fatal(1, "hopquad_model: over %0d skew points", TABLE);
        skew_s[skew_count] = a;
        skew_q[skew_count] = b;
        skew_count++;
      end
      else if (key == "curve") begin
        fields = $sscanf(line, "%s %d %f %f %f", key, band, a, b, c) - 3;
        if (band < 0 || band >= BANDS) $fatal(1, "hopquad_model: line %0d: no band %0d", line_number, band);
        index = temp_index(a);
        if (curve_count[band][index] == POINTS)
          $fatal(1, "hopquad_model: over %0d points in band %0d", POINTS, band);
        if (c <= 0.0) $fatal(1, "hopquad_model: line %0d: frequency must be positive", line_number);
        curve_v[band][index][curve_count[band][index]] = b;
        curve_f[band][index][curve_count[band][index]] = c;
        curve_count[band][index]++;
      end
      else $fatal(1, "hopquad_model: line %0d: unknown key %s", line_number, key);
      if (fields != 2) $fatal(1, "hopquad_model: line %0d is garbled: %s", line_number, line);
    end
    $fclose(fd);

    // check what was read
    require(seen[0], "vdd");
    require(seen[1], "pfd_reset");
    require(seen[11], "skew_vctrl");
    require(seen[2] && seen[3] && seen[4], "filter values");
    require(seen[5] && seen[6], "preset values");
    require(seen[7] && seen[8] && seen[9] && seen[10], "window thresholds");
    require(seen[12] && seen[13] && seen[14] && seen[15], "ring lag values");
    if (fixed_share < 0.0 || fixed_share >= 1.0 || ring_exponent <= 0.0 || fixed_tau_slow <= 0.0
        || fixed_tau_fast <= 0.0)
      $fatal(1, "hopquad_model: ring lag values out of range");
    require(pump_count >= 2, "pump table");
    require(offset_count >= 1, "offset table");
    require(skew_count >= 2, "skew table");
    if (skew_s[0] >= 0.0 || skew_s[skew_count - 1] <= 0.0)
      $fatal(1, "hopquad_model: skew table does not span zero skew");
    require(temp_count >= 1, "tuning curve");
    check_rising();
    order_temperatures();
    loaded = 1;
  endfunction

  // Sort the curve temperatures, which the file may give in any order
  function automatic void order_temperatures();
    int swap;
    for (int k = 0; k < temp_count; k++) temp_order[k] = k;
    for (int k = 1; k < temp_count; k++)
      for (int j = k; j > 0 && curve_temp[temp_order[j]] < curve_temp[temp_order[j - 1]]; j--) begin
        swap = temp_order[j];
        temp_order[j] = temp_order[j - 1];
        temp_order[j - 1] = swap;
      end
  endfunction

  function automatic void check_rising();
    for (int k = 1; k < pump_count; k++)
      if (pump_v[k] <= pump_v[k - 1]) $fatal(1, "hopquad_model: pump points must rise in vctrl");
    for (int k = 1; k < offset_count; k++)
      if (offset_v[k] <= offset_v[k - 1]) $fatal(1, "hopquad_model: offset points must rise in vctrl");
    for (int k = 1; k < skew_count; k++)
      if (skew_s[k] <= skew_s[k - 1] || skew_q[k] <= skew_q[k - 1])
        $fatal(1, "hopquad_model: skew points must rise in skew and in charge");
    for (int band = 0; band < BANDS; band++)
      for (int t = 0; t < temp_count; t++)
        for (int k = 1; k < curve_count[band][t]; k++)
          if (curve_v[band][t][k] <= curve_v[band][t][k - 1])
            $fatal(1, "hopquad_model: band %0d curve points must rise in vctrl", band);
  endfunction

  // Pump currents hold their end values outside the table and never reverse
  function automatic real pump_current(real v, bit down);
    int k;
    real share, found;
    if (v <= pump_v[0]) found = down ? pump_down[0] : pump_up[0];
    else if (v >= pump_v[pump_count - 1]) found = down ? pump_down[pump_count - 1] : pump_up[pump_count - 1];
    else begin
      k = 1;
      while (pump_v[k] < v) k++;
      share = (v - pump_v[k - 1]) / (pump_v[k] - pump_v[k - 1]);
      if (down) found = pump_down[k - 1] + share * (pump_down[k] - pump_down[k - 1]);
      else found = pump_up[k - 1] + share * (pump_up[k] - pump_up[k - 1]);
    end
    return found > 0.0 ? found : 0.0;
  endfunction

  // Share of a charge measured at v_from that the pump still delivers at v,
  // from the up current for a positive charge and the down current for a
  // negative one. It falls to zero at the rail that the charge drives toward.
  function automatic real compliance(real v, real v_from, real charge);
    real reference;
    reference = pump_current(v_from, charge < 0.0);
    if (reference <= 0.0) return 0.0;
    return pump_current(v, charge < 0.0) / reference;
  endfunction

  // Net charge a cycle at zero skew, scaled with the pump currents outside the
  // span where it was measured
  function automatic real zero_error_charge(real v);
    int k;
    real share;
    if (v <= offset_v[0]) return offset_q[0] * compliance(v, offset_v[0], offset_q[0]);
    if (v >= offset_v[offset_count - 1])
      return offset_q[offset_count - 1] * compliance(v, offset_v[offset_count - 1], offset_q[offset_count - 1]);
    k = 1;
    while (offset_v[k] < v) k++;
    share = (v - offset_v[k - 1]) / (offset_v[k] - offset_v[k - 1]);
    return offset_q[k - 1] + share * (offset_q[k] - offset_q[k - 1]);
  endfunction

  // Net charge a cycle against skew at skew_vctrl. Beyond the table the charge
  // goes on with the DC current of the longer pulse, which the pump's
  // gain falls to once one pulse clearly outlasts the other.
  function automatic real skew_charge(real skew);
    int k;
    real share;
    if (skew >= skew_s[skew_count - 1])
      return skew_q[skew_count - 1] + pump_current(skew_vctrl, 0) * (skew - skew_s[skew_count - 1]);
    if (skew <= skew_s[0]) return skew_q[0] + pump_current(skew_vctrl, 1) * (skew - skew_s[0]);
    k = 1;
    while (skew_s[k] < skew) k++;
    share = (skew - skew_s[k - 1]) / (skew_s[k] - skew_s[k - 1]);
    return skew_q[k - 1] + share * (skew_q[k] - skew_q[k - 1]);
  endfunction

  // Net charge of one cycle at skew (t_fb - t_ref) and vctrl: the charge at
  // zero skew, and the table's change from zero skew scaled with the current
  // of the longer pulse
  function automatic real cycle_charge(real skew, real v);
    real change;
    change = skew_charge(skew) - skew_charge(0.0);
    return zero_error_charge(v) + change * compliance(v, skew_vctrl, change);
  endfunction

  // Charge of the longer pulse alone at the DC current
  function automatic real pulse_charge(real skew, real v);
    return skew >= 0.0 ? pump_current(v, 0) * skew : pump_current(v, 1) * skew;
  endfunction

  // Interpolate log frequency, because K/f rather than K is nearly constant.
  // Beyond the swept span the end segment is extended, so the ring keeps its
  // gain when vctrl overshoots. A band swept at one point holds that frequency,
  // and every use of it away from that point is counted.
  function automatic real curve_frequency(int band, int t, real v);
    int count, k;
    real v0, v1, f0, f1;
    count = curve_count[band][t];
    if (count == 1) begin
      if (v < curve_v[band][t][0] - 0.02 || v > curve_v[band][t][0] + 0.02) flat_uses++;
      return curve_f[band][t][0];
    end
    k = 1;
    while (k < count - 1 && curve_v[band][t][k] < v) k++;
    v0 = curve_v[band][t][k - 1];
    v1 = curve_v[band][t][k];
    f0 = curve_f[band][t][k - 1];
    f1 = curve_f[band][t][k];
    return f0 * $exp($ln(f1 / f0) * (v - v0) / (v1 - v0));
  endfunction

  // Interpolate linearly between the temperatures at which the band was swept
  // a band fitted at some temperature
  function automatic bit has_curve(int band);
    for (int t = 0; t < temp_count; t++)
      if (curve_count[band][temp_order[t]] > 0) return 1'b1;
    return 1'b0;
  endfunction

  // and hold the ends
  function automatic real ring_frequency(int band, real v, real temp);
    int below, above, t;
    real share;
    below = -1;
    above = -1;
    for (int k = 0; k < temp_count; k++) begin
      t = temp_order[k];
      if (curve_count[band][t] > 0 && curve_temp[t] <= temp) below = t;
      if (curve_count[band][t] > 0 && curve_temp[t] >= temp && above < 0) above = t;
    end
    if (below < 0 && above < 0) $fatal(1, "hopquad_model: band %0d has no tuning curve", band);
    if (below < 0) return curve_frequency(band, above, v);
    if (above < 0 || above == below) return curve_frequency(band, below, v);
    share = (temp - curve_temp[below]) / (curve_temp[above] - curve_temp[below]);
    return (1.0 - share) * curve_frequency(band, below, v) + share * curve_frequency(band, above, v);
  endfunction

endpackage


// tri-state phase detector with reset delay
module hopquad_pfd (
  input  logic \ref ,
  input  logic fb,
  output logic up,
  output logic dn
);
  import hopquad_model::*;

  logic clear;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    clear = 1'b0;
  end

  // Edges that arrive while the reset is held are lost, as in the flip-flops
  always @(posedge \ref ) if (!clear) up = 1'b1;
  always @(posedge fb) if (!clear) dn = 1'b1;

  always @(up or dn) begin
    if (up && dn && !clear) begin
      clear = 1'b1;
      #(pfd_reset * 1e12);
      up = 1'b0;
      dn = 1'b0;
      clear = 1'b0;
    end
  end
endmodule


// current-steering pump
module hopquad_pump (
  input  logic up,
  input  logic dn,
  input  logic enable,
  input  real  vctrl,
  output real  current
);
  import hopquad_model::*;

  initial current = 0.0;

  real up_rose, dn_rose, skew;
  logic up_was, dn_was;

  initial begin
    up_rose = 0.0;
    dn_rose = 0.0;
    skew = 0.0;
    up_was = 1'b0;
    dn_was = 1'b0;
  end

  // While up or dn is high alone the pump delivers its DC current at vctrl.
  // Once both are high the skew of the cycle is known, and the overlap
  // delivers the rest of the cycle's charge from the skew table, so a cycle at
  // steady vctrl carries the table's charge whatever its skew. A change of
  // vctrl updates the current too, so a long pulse meets the pump's compliance
  // at the rails.
  always @(up or dn or enable or vctrl) begin
    if (up && !up_was) up_rose = $realtime;
    if (dn && !dn_was) dn_rose = $realtime;
    up_was = up;
    dn_was = dn;
    if (up && dn) skew = (dn_rose - up_rose) * 1e-12;
    if (!enable) current = 0.0;
    else if (up && dn) current = (cycle_charge(skew, vctrl) - pulse_charge(skew, vctrl)) / pfd_reset;
    else current = (up ? pump_current(vctrl, 0) : 0.0) - (dn ? pump_current(vctrl, 1) : 0.0);
  end
endmodule


// R in series with C1, C2 across, and the preset path to vmid
module hopquad_filter (
  input  real  current,
  input  logic preset,
  output real  vctrl
);
  import hopquad_model::*;

  localparam real TICK = 1000.0;

  real v1, v2, drive, last;
  logic held;

  // Advance C1 and vctrl from the last update with the drive held since then
  task automatic advance();
    real dt, c, q, d, d_end, tau, a1, a2, g, trace, det, root, l1, l2, e1, e2;
    real x1, x2, target;
    dt = ($realtime - last) * 1e-12;
    last = $realtime;
    if (dt <= 0.0) return;
    c = filter_c1 + filter_c2;

    if (!held) begin
      // charge grows with the current and the difference relaxes through R
      q = filter_c1 * v1 + filter_c2 * v2 + drive * dt;
      tau = filter_r * filter_c1 * filter_c2 / c;
      d_end = drive * filter_r * filter_c1 / c;
      d = d_end + (v2 - v1 - d_end) * $exp(-dt / tau);
      v2 = (q + filter_c1 * d) / c;
      v1 = (q - filter_c2 * d) / c;
    end else begin
      // both capacitors settle toward vmid through the preset path
      g = 1.0 / preset_r;
      a1 = 1.0 / (filter_r * filter_c1);
      a2 = 1.0 / (filter_r * filter_c2);
      trace = -(a1 + a2 + g / filter_c2);
      det = a1 * g / filter_c2;
      root = $sqrt(trace * trace - 4.0 * det);
      l1 = (trace + root) / 2.0;
      l2 = (trace - root) / 2.0;
      e1 = $exp(l1 * dt);
      e2 = $exp(l2 * dt);
      target = vmid + drive / g;
      x1 = v1 - target;
      x2 = v2 - target;
      v1 = target + (e1 * ((-a1 - l2) * x1 + a1 * x2) - e2 * ((-a1 - l1) * x1 + a1 * x2)) / (l1 - l2);
      v2 = target + (e1 * (a2 * x1 + (-a2 - g / filter_c2 - l2) * x2)
                   - e2 * (a2 * x1 + (-a2 - g / filter_c2 - l1) * x2)) / (l1 - l2);
    end
  endtask

  // Start from +vctrl_start=V (C1 and C2 preset alike), else from ground
  initial begin
    real start;
    if (!$value$plusargs("vctrl_start=%f", start)) start = 0.0;
    v1 = start;
    v2 = start;
    vctrl = start;
    drive = 0.0;
    held = 1'b0;
    last = 0.0;
    wait (loaded);
    held = preset;
    drive = current;
  end

  always @(current or preset) begin
    if (loaded) begin
      advance();
      drive = current;
      held = preset;
      vctrl = v2;
    end
  end

  always begin
    #(TICK);
    if (loaded) begin
      advance();
      vctrl = v2;
    end
  end
endmodule


// V-I converter and ring as one tuning curve per band, with the fixed share's lag
// The ring current is the band gain times the tuning and fixed currents, and
// only the fixed share's gain lags a band change:
//   I / I_settled = (1 - fixed_share) + fixed_share * g / G(band)
//   f = f_curve(band, vctrl) * (I / I_settled) ** ring_exponent
//   dg/dt = (G(band) - g) / tau, tau = fixed_tau_fast while fast, else fixed_tau_slow
// The gain ratio of two bands comes from their curves, G(a) / G(b) = (f_a / f_b) ** (1 / ring_exponent).
module hopquad_ring (
  input  real        vctrl,
  input  logic [2:0] band,
  input  logic       fast,
  input  real        temp_c,
  input  real        freq_scale,
  output real        frequency
);
  import hopquad_model::*;

  localparam real TICK = 1000.0;
  localparam real SETTLED = 1e-7;

  // g / G(band), 1 when the fixed share has settled
  real fixed, last;
  logic [2:0] held_band;
  logic held_fast;

  task automatic advance();
    real tau;
    tau = held_fast === 1'b1 ? fixed_tau_fast : fixed_tau_slow;
    fixed = 1.0 + (fixed - 1.0) * $exp(-($realtime - last) * 1e-12 / tau);
    if (fixed > 1.0 - SETTLED && fixed < 1.0 + SETTLED) fixed = 1.0;
    last = $realtime;
  endtask

  task automatic update();
    real share;
    if ($isunknown(held_band)) begin
      frequency = 0.0;
      return;
    end
    share = (1.0 - fixed_share) + fixed_share * fixed;
    frequency = freq_scale * ring_frequency(held_band, vctrl, temp_c) * share ** ring_exponent;
  endtask

  initial begin
    frequency = 0.0;
    fixed = 1.0;
    held_band = band;
    held_fast = fast;
    wait (loaded);
    held_band = band;
    held_fast = fast;
    last = $realtime;
    update();
  end

  // Carry the fixed share's gain over to the new band. A band that comes out
  // of an unknown value (time zero, before reset) or of a band with no fitted
  // curve (the loop bench fits its own band alone) starts settled.
  always @(band) begin
    if (loaded) begin
      advance();
      if (!$isunknown(held_band) && !$isunknown(band) && has_curve(held_band) && has_curve(band))
        fixed = fixed * (ring_frequency(held_band, vctrl, temp_c) / ring_frequency(band, vctrl, temp_c))
                ** (1.0 / ring_exponent);
      held_band = band;
      update();
    end
  end

  always @(fast) begin
    if (loaded) begin
      advance();
      held_fast = fast;
    end
  end

  always @(vctrl or temp_c or freq_scale) begin
    if (loaded) begin
      advance();
      update();
    end
  end

  // Follow the lag in steps of 1 ns or a thousandth of its time constant,
  // whichever is longer, since the dividers hold the frequency between updates.
  // A change of fast ends a long step early.
  always begin
    real step;
    wait (loaded && fixed != 1.0);
    step = (fast === 1'b1 ? fixed_tau_fast : fixed_tau_slow) * 1e9;
    if (step < TICK) step = TICK;
    fork
      begin #(step); end
      begin @(fast); end
    join_any
    disable fork;
    advance();
    update();
  end
endmodule


// divide-by-2 and divide-by-8/9/10 in the phase domain
module hopquad_dividers (
  input  real        frequency,
  input  logic [1:0] nsel,
  input  logic       rstb,
  output logic       fb
);
  real cycles, rate, last;
  real ratio, wait_ps;
  logic running;

  // fb toggles every 8, 9 or 10 ring cycles, so it runs at f/16, f/18 or f/20
  function automatic real half_ratio(logic [1:0] select);
    case (select)
      2'b00: return 8.0;
      2'b01: return 9.0;
      default: return 10.0;
    endcase
  endfunction

  initial begin
    fb = 1'b0;
    cycles = 0.0;
    rate = 0.0;
    last = 0.0;
    running = 1'b0;
  end

  always begin
    // wait for the next fb edge or a change of frequency or control
    ratio = half_ratio(nsel);
    wait_ps = (running && rate > 0.0) ? (ratio - cycles) / rate * 1e12 : -1.0;
    if (wait_ps >= 0.0) begin
      fork
        begin #(wait_ps); end
        begin @(frequency or nsel or rstb); end
      join_any
      disable fork;
    end else begin
      @(frequency or nsel or rstb);
    end

    // Count ring cycles at the rate held since the last wake. Every change of
    // frequency wakes this loop, so the rate was constant over the interval.
    if (running) cycles += rate * ($realtime - last) * 1e-12;
    last = $realtime;
    rate = frequency;
    running = rstb === 1'b1;

    if (!running) begin
      fb = 1'b0;
      cycles = 0.0;
    end else if (rate > 0.0 && (half_ratio(nsel) - cycles) / rate < 0.5e-15) begin
      cycles -= half_ratio(nsel);
      if (cycles < 0.0) cycles = 0.0;
      fb = !fb;
    end
  end
endmodule


// window comparator with hysteresis
module hopquad_window (
  input  real  vctrl,
  output logic hi,
  output logic lo
);
  import hopquad_model::*;

  initial begin
    hi = 1'b0;
    lo = 1'b0;
    wait (loaded);
    compare();
  end

  function automatic void compare();
    if (vctrl > hi_on) hi = 1'b1;
    else if (vctrl < hi_off) hi = 1'b0;
    if (vctrl < lo_on) lo = 1'b1;
    else if (vctrl > lo_off) lo = 1'b0;
  endfunction

  always @(vctrl) if (loaded) compare();
endmodule


// quadrature monitor, ideal apart from a skew and a comparator offset
module hopquad_monitor (
  input  logic       clk,
  input  logic       swap,
  input  logic [5:0] code,
  output logic       cmp
);
  import hopquad_model::*;

  real phase, ladder;

  initial cmp = 1'b0;

  // Swapping the inputs turns the offset around and inverts the decision
  always @(posedge clk) begin
    phase = 90.0 + monitor_skew_deg;
    ladder = 82.0 + 0.25 * code;
    if (!swap) cmp = phase - ladder + monitor_offset_deg > 0.0;
    else cmp = ladder - phase + monitor_offset_deg > 0.0;
  end
endmodule


module hopquad_analog (
  input  logic       \ref ,
  input  logic [2:0] band,
  input  logic [1:0] nsel,
  input  logic       cp_en,
  input  logic       preset,
  input  logic       div_rstb,
  input  logic       fast = 1'b0,
  input  real        temp_c = 27.0,
  input  real        freq_scale = 1.0,
  output logic       fb,
  output logic       win_hi,
  output logic       win_lo,
  output logic       mon_cmp,
  output real        vctrl,
  output real        phase_error,
  input  logic       mon_clk = 1'b0,
  input  logic       mon_swap = 1'b0,
  input  logic [5:0] mon_code = 6'd0,
  input  logic       lock = 1'b0
);
  import hopquad_model::*;

  logic up, dn;
  real current, frequency;

  // read the parameters before any block runs
  initial begin
    string path;
    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "hopquad_analog: give +model_params=PATH");
    load(path);
  end

  hopquad_pfd pfd (.\ref (\ref ), .fb(fb), .up(up), .dn(dn));
  hopquad_pump pump (.up(up), .dn(dn), .enable(cp_en), .vctrl(vctrl), .current(current));
  hopquad_filter filter (.current(current), .preset(preset), .vctrl(vctrl));
  hopquad_ring ring (.vctrl(vctrl), .band(band), .fast(fast), .temp_c(temp_c), .freq_scale(freq_scale),
                     .frequency(frequency));
  hopquad_dividers dividers (.frequency(frequency), .nsel(nsel), .rstb(div_rstb), .fb(fb));
  hopquad_window window (.vctrl(vctrl), .hi(win_hi), .lo(win_lo));
  hopquad_monitor monitor (.clk(mon_clk), .swap(mon_swap), .code(mon_code), .cmp(mon_cmp));

  // Pair each fb edge with the nearest ref edge. The offset is t_fb - t_ref,
  // set at the later edge of the pair, so it is negative while fb leads.
  real ref_time, fb_time, period;
  logic ref_open, fb_open;
  int pairs;

  initial begin
    phase_error = 0.0;
    ref_time = -1.0e9;
    fb_time = -1.0e9;
    period = 20000.0;
    ref_open = 1'b0;
    fb_open = 1'b0;
    pairs = 0;
  end

  always @(posedge \ref ) begin
    if (ref_time > 0.0 && $realtime - ref_time < 2.0 * period) period = $realtime - ref_time;
    ref_time = $realtime;
    if (fb_open && ref_time - fb_time <= period / 2.0) begin
      phase_error = (fb_time - ref_time) * 1e-12;
      pairs++;
      fb_open = 1'b0;
      ref_open = 1'b0;
    end else begin
      ref_open = 1'b1;
    end
  end

  always @(posedge fb) begin
    fb_time = $realtime;
    if (ref_open && fb_time - ref_time < period / 2.0) begin
      phase_error = (fb_time - ref_time) * 1e-12;
      pairs++;
      ref_open = 1'b0;
      fb_open = 1'b0;
    end else begin
      fb_open = 1'b1;
    end
  end

  // vctrl stays inside the supply
  always @(vctrl) begin
    if (loaded) assert (vctrl >= -0.01 && vctrl <= vdd + 0.01)
      else begin
        failures++;
        $error("hopquad_analog: vctrl at %g V is outside the supply", vctrl);
      end
  end

  // band never changes while the loop is locked
  // The check looks 1 ps later, because a reset clears band and lock in the
  // same time step.
  real lock_rose;
  initial lock_rose = -1.0;
  always @(posedge lock) lock_rose = $realtime;

  always @(band) begin
    real changed;
    changed = $realtime;
    #1;
    assert (!(lock === 1'b1 && lock_rose < changed))
      else begin
        failures++;
        $error("hopquad_analog: band changed to %0d while lock was asserted", band);
      end
  end
endmodule
