// Fitted parameters of the model, read from the file named by +params=FILE.
`timescale 1ns/1fs

module model_params;
  localparam int MAX_POINTS = 24;
  localparam int BANDS = 8;

  // SUPPLY AND RING
  real vdd_v;
  int  ring_points;
  real vreg_grid_v [0:MAX_POINTS-1];
  real ring_hz [0:BANDS*MAX_POINTS-1];        // band * MAX_POINTS + point
  real ring_current_a [0:BANDS*MAX_POINTS-1];
  real ring_vdd_hz_per_v;                     // at once, with VREG held
  real ring_vdd_slow_hz_per_v;                // through the band switches' gate rail
  real ring_gate_pole_hz;                     // of that rail

  // REGULATOR
  int  ldo_points;
  real ldo_ref_grid_v [0:MAX_POINTS-1];
  real ldo_out_grid_v [0:MAX_POINTS-1];
  real ldo_pole_hz;
  real ldo_dropout_v;
  int  psrr_points;
  real ldo_psrr_hz [0:MAX_POINTS-1];
  real ldo_psrr_db [0:MAX_POINTS-1];
  real ldo_psrr_deg [0:MAX_POINTS-1];

  // BUFFERS AND DIVIDER
  real buffer_delay_s;
  real buffer_vdd_s_per_v;
  real buffer_vreg_s_per_v;
  real divider_delay_s;

  // DETECTOR
  real pfd_reset_s;
  real pfd_dn_timeout_s;

  // PUMPS
  real ip1_step_a;
  real ip1_offset_a;
  int  pump_points;
  real pump_grid_v [0:MAX_POINTS-1];
  real pump_mismatch [0:MAX_POINTS-1];
  real alpha_error;
  real cp1_fixed_c;
  real cp2_fixed_c;
  real cp1_pulse_up_a;                        // excess over the steady current during a net pulse
  real cp1_pulse_dn_a;
  real cp2_pulse_up_a;
  real cp2_pulse_dn_a;
  int  charge_points;                         // 0 when the file has no charge table
  real charge_error_grid_s [0:MAX_POINTS-1];  // PFD error of each comparison in the fit
  real cp1_extra_c [0:MAX_POINTS-1];          // charge beyond the steady current times the error
  real cp2_extra_c [0:MAX_POINTS-1];

  // DELAY NETWORK
  real c1_f;
  real c2_f;
  real cs1_f;
  real cs2_f;
  real switch_a_c;
  real switch_b_c;
  real switch_branch_c;
  real swap_delay_s;

  // PRESET
  real preset_tap_frac [0:3];
  real preset_source_ohm;
  real preset_gate_ohm;

  // BENCH KNOBS
  real ip_scale = 1.0;
  real kvco_scale = 1.0;
  real ripple_v = 0.0;                        // peak to peak
  real ripple_hz = 1e6;
  real search_vreg;                           // VREG at the search tap, the pivot of kvco_scale
  real pivot_hz [0:BANDS-1];                  // each band's frequency there

  string tokens [0:MAX_POINTS+1];
  real values [0:MAX_POINTS-1];
  string seen [$];
  string file_name;

  // LINE PARSING
  task automatic split(input string line, output int count);
    int start;
    count = 0;
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == 8'd13) begin
        if (start >= 0) begin
          if (count > MAX_POINTS + 1)
            $fatal(1, "%s: a line holds more than %0d values", file_name, MAX_POINTS);
          tokens[count] = line.substr(start, i - 1);
          count++;
          start = -1;
        end
      end else if (start < 0) begin
        start = i;
      end
    end
  endtask

  function automatic real number(input int index, input string name);
    string text, rest;
    real value;
    int matched;
    text = tokens[index];
    matched = $sscanf(text, "%g%s", value, rest);
    if (matched != 1) $fatal(1, "%s: %s has a value that is not a number: %s", file_name, name, text);
    return value;
  endfunction

  function automatic void need_count(input string name, input int got, input int expected);
    if (got != expected) $fatal(1, "%s: %s needs %0d values, has %0d", file_name, name, expected, got);
  endfunction

  function automatic real scalar(input string name, input int count);
    need_count(name, count, 1);
    return number(1, name);
  endfunction

  // One table row; the first row of a group sets the length that the others must match.
  task automatic row(input string name, input int count, inout int points);
    if (count < 2) $fatal(1, "%s: %s needs at least two values, has %0d", file_name, name, count);
    if (points == 0) points = count;
    need_count(name, count, points);
    for (int i = 0; i < count; i++) values[i] = number(i + 1, name);
  endtask

  task automatic store(input string name, input int count);
    int band;
    band = -1;
    for (int b = 0; b < BANDS; b++) begin
      if (name == $sformatf("ring_band%0d_hz", b) || name == $sformatf("ring_current_band%0d_a", b)) band = b;
    end
    if (band >= 0) begin
      row(name, count, ring_points);
      for (int i = 0; i < count; i++) begin
        if (name.substr(0, 8) == "ring_band") ring_hz[band * MAX_POINTS + i] = values[i];
        else ring_current_a[band * MAX_POINTS + i] = values[i];
      end
      return;
    end
    if (name == "vdd_v") vdd_v = scalar(name, count);
    else if (name == "vreg_grid_v") begin
      row(name, count, ring_points);
      for (int i = 0; i < count; i++) vreg_grid_v[i] = values[i];
    end
    else if (name == "ring_vdd_hz_per_v") ring_vdd_hz_per_v = scalar(name, count);
    else if (name == "ring_vdd_slow_hz_per_v") ring_vdd_slow_hz_per_v = scalar(name, count);
    else if (name == "ring_gate_pole_hz") ring_gate_pole_hz = scalar(name, count);
    else if (name == "ldo_ref_grid_v") begin
      row(name, count, ldo_points);
      for (int i = 0; i < count; i++) ldo_ref_grid_v[i] = values[i];
    end
    else if (name == "ldo_out_grid_v") begin
      row(name, count, ldo_points);
      for (int i = 0; i < count; i++) ldo_out_grid_v[i] = values[i];
    end
    else if (name == "ldo_pole_hz") ldo_pole_hz = scalar(name, count);
    else if (name == "ldo_dropout_v") ldo_dropout_v = scalar(name, count);
    else if (name == "ldo_psrr_hz") begin
      row(name, count, psrr_points);
      for (int i = 0; i < count; i++) ldo_psrr_hz[i] = values[i];
    end
    else if (name == "ldo_psrr_db") begin
      row(name, count, psrr_points);
      for (int i = 0; i < count; i++) ldo_psrr_db[i] = values[i];
    end
    else if (name == "ldo_psrr_deg") begin
      row(name, count, psrr_points);
      for (int i = 0; i < count; i++) ldo_psrr_deg[i] = values[i];
    end
    else if (name == "buffer_delay_s") buffer_delay_s = scalar(name, count);
    else if (name == "buffer_vdd_s_per_v") buffer_vdd_s_per_v = scalar(name, count);
    else if (name == "buffer_vreg_s_per_v") buffer_vreg_s_per_v = scalar(name, count);
    else if (name == "divider_delay_s") divider_delay_s = scalar(name, count);
    else if (name == "pfd_reset_s") pfd_reset_s = scalar(name, count);
    else if (name == "pfd_dn_timeout_s") pfd_dn_timeout_s = scalar(name, count);
    else if (name == "ip1_step_a") ip1_step_a = scalar(name, count);
    else if (name == "ip1_offset_a") ip1_offset_a = scalar(name, count);
    else if (name == "pump_grid_v") begin
      row(name, count, pump_points);
      for (int i = 0; i < count; i++) pump_grid_v[i] = values[i];
    end
    else if (name == "pump_mismatch") begin
      row(name, count, pump_points);
      for (int i = 0; i < count; i++) pump_mismatch[i] = values[i];
    end
    else if (name == "alpha_error") alpha_error = scalar(name, count);
    else if (name == "cp1_fixed_c") cp1_fixed_c = scalar(name, count);
    else if (name == "cp2_fixed_c") cp2_fixed_c = scalar(name, count);
    else if (name == "cp1_pulse_up_a") cp1_pulse_up_a = scalar(name, count);
    else if (name == "cp1_pulse_dn_a") cp1_pulse_dn_a = scalar(name, count);
    else if (name == "cp2_pulse_up_a") cp2_pulse_up_a = scalar(name, count);
    else if (name == "cp2_pulse_dn_a") cp2_pulse_dn_a = scalar(name, count);
    else if (name == "charge_error_grid_s") begin
      row(name, count, charge_points);
      for (int i = 0; i < count; i++) charge_error_grid_s[i] = values[i];
    end
    else if (name == "cp1_extra_c") begin
      row(name, count, charge_points);
      for (int i = 0; i < count; i++) cp1_extra_c[i] = values[i];
    end
    else if (name == "cp2_extra_c") begin
      row(name, count, charge_points);
      for (int i = 0; i < count; i++) cp2_extra_c[i] = values[i];
    end
    else if (name == "c1_f") c1_f = scalar(name, count);
    else if (name == "c2_f") c2_f = scalar(name, count);
    else if (name == "cs1_f") cs1_f = scalar(name, count);
    else if (name == "cs2_f") cs2_f = scalar(name, count);
    else if (name == "switch_a_c") switch_a_c = scalar(name, count);
    else if (name == "switch_b_c") switch_b_c = scalar(name, count);
    else if (name == "switch_branch_c") switch_branch_c = scalar(name, count);
    else if (name == "swap_delay_s") swap_delay_s = scalar(name, count);
    else if (name == "preset_tap_frac") begin
      need_count(name, count, 4);
      for (int i = 0; i < 4; i++) preset_tap_frac[i] = number(i + 1, name);
    end
    else if (name == "preset_source_ohm") preset_source_ohm = scalar(name, count);
    else if (name == "preset_gate_ohm") preset_gate_ohm = scalar(name, count);
    else $fatal(1, "%s: unknown parameter %s", file_name, name);
  endtask

  // LOADING
  task automatic load;
    int handle, count, got;
    string line, name;
    string required [$];
    required = '{"vdd_v", "vreg_grid_v", "ring_vdd_hz_per_v", "ring_vdd_slow_hz_per_v", "ring_gate_pole_hz",
                 "ldo_ref_grid_v", "ldo_out_grid_v",
                 "ldo_pole_hz", "ldo_dropout_v", "ldo_psrr_hz", "ldo_psrr_db", "ldo_psrr_deg",
                 "buffer_delay_s", "buffer_vdd_s_per_v", "buffer_vreg_s_per_v", "divider_delay_s",
                 "pfd_reset_s", "pfd_dn_timeout_s", "ip1_step_a", "ip1_offset_a", "pump_grid_v",
                 "pump_mismatch", "alpha_error", "cp1_fixed_c", "cp2_fixed_c", "cp1_pulse_up_a", "cp1_pulse_dn_a",
                 "cp2_pulse_up_a", "cp2_pulse_dn_a", "c1_f", "c2_f", "cs1_f", "cs2_f", "switch_a_c", "switch_b_c",
                 "switch_branch_c", "swap_delay_s", "preset_tap_frac", "preset_source_ohm", "preset_gate_ohm"};
    for (int b = 0; b < BANDS; b++) begin
      required.push_back($sformatf("ring_band%0d_hz", b));
      required.push_back($sformatf("ring_current_band%0d_a", b));
    end
    if (!$value$plusargs("params=%s", file_name)) $fatal(1, "no parameter file: give +params=FILE");
    handle = $fopen(file_name, "r");
    if (handle == 0) $fatal(1, "cannot open the parameter file %s", file_name);
    ring_points = 0;
    ldo_points = 0;
    psrr_points = 0;
    pump_points = 0;
    charge_points = 0;
    while (!$feof(handle)) begin
      got = $fgets(line, handle);
      if (got == 0) break;
      for (int i = 0; i < line.len(); i++) begin
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      end
      split(line, count);
      if (count == 0) continue;
      name = tokens[0];
      foreach (seen[i]) if (seen[i] == name) $fatal(1, "%s: %s is given twice", file_name, name);
      seen.push_back(name);
      store(name, count - 1);
    end
    $fclose(handle);
    foreach (required[i]) begin
      got = 0;
      foreach (seen[j]) if (seen[j] == required[i]) got = 1;
      if (!got) $fatal(1, "%s: %s is missing", file_name, required[i]);
    end

    // The charge table is optional, but only as a whole.
    got = 0;
    foreach (seen[j])
      if (seen[j] == "charge_error_grid_s" || seen[j] == "cp1_extra_c" || seen[j] == "cp2_extra_c") got++;
    if (got != 0 && got != 3)
      $fatal(1, "%s: charge_error_grid_s, cp1_extra_c and cp2_extra_c come together", file_name);
    check();
    slopes();
    knobs();
  endtask

  task automatic knobs;
    real value;
    real millivolts;
    real megahertz;
    if ($value$plusargs("ip_scale=%g", value)) ip_scale = value;
    if ($value$plusargs("kvco_scale=%g", value)) kvco_scale = value;
    if ($value$plusargs("ripple_mv=%g", millivolts)) ripple_v = millivolts * 1e-3;
    if ($value$plusargs("ripple_mhz=%g", megahertz)) ripple_hz = megahertz * 1e6;
    search_vreg = ldo_out(preset_tap_frac[2] * vdd_v);
    for (int b = 0; b < BANDS; b++) pivot_hz[b] = ring_table(b, search_vreg);
  endtask

  // PLAUSIBILITY
  task automatic check;
    if (!(c1_f > 0 && c2_f > 0 && cs1_f > 0 && cs2_f > 0))
      $fatal(1, "%s: every filter capacitance must be positive", file_name);
    if (!(vdd_v > 0 && ldo_pole_hz > 0 && ldo_dropout_v >= 0 && pfd_reset_s > 0 && pfd_dn_timeout_s > 0))
      $fatal(1, "%s: supply, LDO pole, dropout, reset width and time-out must be positive", file_name);
    if (!(ring_gate_pole_hz > 0)) $fatal(1, "%s: ring_gate_pole_hz must be positive", file_name);
    if (!(preset_source_ohm > 0 && preset_gate_ohm > 0 && swap_delay_s >= 0))
      $fatal(1, "%s: preset resistances must be positive and the swap delay not negative", file_name);
    if (!(ip_scale > 0 && kvco_scale > 0 && ripple_v >= 0 && ripple_hz > 0))
      $fatal(1, "the bench knobs must be positive");
    for (int i = 1; i < ring_points; i++)
      if (!(vreg_grid_v[i] > vreg_grid_v[i - 1])) $fatal(1, "%s: vreg_grid_v must rise", file_name);
    for (int i = 1; i < ldo_points; i++)
      if (!(ldo_ref_grid_v[i] > ldo_ref_grid_v[i - 1])) $fatal(1, "%s: ldo_ref_grid_v must rise", file_name);
    for (int i = 1; i < psrr_points; i++)
      if (!(ldo_psrr_hz[i] > ldo_psrr_hz[i - 1] && ldo_psrr_hz[0] > 0))
        $fatal(1, "%s: ldo_psrr_hz must be positive and rise", file_name);
    for (int i = 1; i < pump_points; i++)
      if (!(pump_grid_v[i] > pump_grid_v[i - 1])) $fatal(1, "%s: pump_grid_v must rise", file_name);
    for (int i = 1; i < charge_points; i++)
      if (!(charge_error_grid_s[i] > charge_error_grid_s[i - 1]))
        $fatal(1, "%s: charge_error_grid_s must rise", file_name);
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < ring_points; i++)
        if (!(ring_hz[b * MAX_POINTS + i] >= 0)) $fatal(1, "%s: ring_band%0d_hz is negative", file_name, b);
  endtask

  // TABLES
  // Linear between points and along the end segments beyond them.
  // The segment of the last look-up is tried first, because successive calls move little.
  int ring_segment = 0;
  int ldo_segment = 0;
  real ring_slope [0:BANDS*MAX_POINTS-1];
  real ldo_slope [0:MAX_POINTS-1];

  task automatic slopes;
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < ring_points - 1; i++)
        ring_slope[b * MAX_POINTS + i] = (ring_hz[b * MAX_POINTS + i + 1] - ring_hz[b * MAX_POINTS + i])
                                         / (vreg_grid_v[i + 1] - vreg_grid_v[i]);
    for (int i = 0; i < ldo_points - 1; i++)
      ldo_slope[i] = (ldo_out_grid_v[i + 1] - ldo_out_grid_v[i]) / (ldo_ref_grid_v[i + 1] - ldo_ref_grid_v[i]);
  endtask

  function automatic real ring_table(input int band, input real vreg);
    int k, index;
    k = ring_segment;
    while (k > 0 && vreg < vreg_grid_v[k]) k--;
    while (k < ring_points - 2 && vreg > vreg_grid_v[k + 1]) k++;
    ring_segment = k;
    index = band * MAX_POINTS + k;
    return ring_hz[index] + ring_slope[index] * (vreg - vreg_grid_v[k]);
  endfunction

  // Ring frequency at VREG, with the gain about the search tap scaled by kvco_scale.
  function automatic real ring_frequency(input int band, input real vreg);
    real value;
    if (kvco_scale == 1.0) value = ring_table(band, vreg);
    else value = pivot_hz[band] + kvco_scale * (ring_table(band, vreg) - pivot_hz[band]);
    return value > 0 ? value : 0;
  endfunction

  function automatic real ldo_out(input real reference);
    int k;
    k = ldo_segment;
    while (k > 0 && reference < ldo_ref_grid_v[k]) k--;
    while (k < ldo_points - 2 && reference > ldo_ref_grid_v[k + 1]) k++;
    ldo_segment = k;
    return ldo_out_grid_v[k] + ldo_slope[k] * (reference - ldo_ref_grid_v[k]);
  endfunction

  function automatic real mismatch_at(input real volts);
    int k;
    real x0, x1, y0, y1;
    k = 0;
    while (k < pump_points - 2 && volts > pump_grid_v[k + 1]) k++;
    x0 = pump_grid_v[k];
    x1 = pump_grid_v[k + 1];
    y0 = pump_mismatch[k];
    y1 = pump_mismatch[k + 1];
    if (volts <= x0) return y0;
    if (volts >= pump_grid_v[pump_points - 1]) return pump_mismatch[pump_points - 1];
    return y0 + (y1 - y0) * (volts - x0) / (x1 - x0);
  endfunction

  // Extra charge of a pump (1 or 2) at a PFD error, linear between the fitted errors and held
  // beyond them, where the pump gives its steady current.
  function automatic real extra_charge(input int pump, input real error);
    int k;
    real y0, y1;
    k = 0;
    while (k < charge_points - 2 && error > charge_error_grid_s[k + 1]) k++;
    y0 = pump == 1 ? cp1_extra_c[k] : cp2_extra_c[k];
    y1 = pump == 1 ? cp1_extra_c[k + 1] : cp2_extra_c[k + 1];
    if (error <= charge_error_grid_s[0]) return y0;
    if (error >= charge_error_grid_s[charge_points - 1]) return y1;
    return y0 + (y1 - y0) * (error - charge_error_grid_s[k]) / (charge_error_grid_s[k + 1] - charge_error_grid_s[k]);
  endfunction

  // SUPPLY
  function automatic real supply_at(input real t);
    if (ripple_v == 0) return vdd_v;
    return vdd_v + ripple_v / 2 * $sin(2.0 * 3.141592653589793 * ripple_hz * t);
  endfunction

  // Ripple on the band switches' gate rail, a supply filter of one pole.
  function automatic real gate_rail_ripple_at(input real t);
    real ratio;
    if (ripple_v == 0) return 0.0;
    ratio = ripple_hz / ring_gate_pole_hz;
    return ripple_v / 2 / $sqrt(1.0 + ratio * ratio)
           * $sin(2.0 * 3.141592653589793 * ripple_hz * t - $atan(ratio));
  endfunction

  // Ripple that reaches VREG through the LDO's rejection.
  function automatic real vreg_ripple_at(input real t);
    if (ripple_v == 0) return 0.0;
    return ripple_v / 2 * psrr_gain(ripple_hz) * $sin(2.0 * 3.141592653589793 * ripple_hz * t
                                                       + psrr_phase_rad(ripple_hz));
  endfunction

  // Supply rejection at the ripple frequency, interpolated in log frequency and held at the ends.
  function automatic real psrr_gain(input real hz);
    return 10.0 ** (-psrr_interp(hz, 0) / 20.0);
  endfunction

  function automatic real psrr_phase_rad(input real hz);
    return psrr_interp(hz, 1) * 3.141592653589793 / 180.0;
  endfunction

  function automatic real psrr_interp(input real hz, input int phase);
    int k;
    real x, x0, x1, y0, y1;
    if (hz <= ldo_psrr_hz[0]) return phase ? ldo_psrr_deg[0] : ldo_psrr_db[0];
    if (hz >= ldo_psrr_hz[psrr_points - 1])
      return phase ? ldo_psrr_deg[psrr_points - 1] : ldo_psrr_db[psrr_points - 1];
    k = 0;
    while (k < psrr_points - 2 && hz > ldo_psrr_hz[k + 1]) k++;
    x = $ln(hz);
    x0 = $ln(ldo_psrr_hz[k]);
    x1 = $ln(ldo_psrr_hz[k + 1]);
    y0 = phase ? ldo_psrr_deg[k] : ldo_psrr_db[k];
    y1 = phase ? ldo_psrr_deg[k + 1] : ldo_psrr_db[k + 1];
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction
endmodule
