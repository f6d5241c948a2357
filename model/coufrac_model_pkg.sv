// -----------------------------------------------------------------------------
// coufrac_model_pkg.sv    parameters and equations of the block models
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

package coufrac_model_pkg;

  localparam int  BANDS  = 16;
  localparam int  POINTS = 5;
  localparam int  CODES  = 16;
  localparam real PS     = 1.0e-12;

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  real   table_values [string];
  bit    loaded = 0;
  string loaded_from;

  function automatic string strip(string text);
    int first = 0;
    int last  = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                             || text[last] == "\r"))
      last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  function automatic bit is_number(string text);
    bit digits = 0;
    if (text.len() == 0) return 0;
    for (int index = 0; index < text.len(); index++) begin
      byte character = text[index];
      if (character >= "0" && character <= "9")
        digits = 1;
      else if (!(character == "+" || character == "-" || character == "." || character == "e"
                 || character == "E"))
        return 0;
    end
    return digits;
  endfunction

  // One "name = value" a line, '#' to the end of a line is a comment. Anything
  // else stops the run, so a garbled file never gives figures.
  function automatic void load(string path);
    int    file;
    int    line_number = 0;
    string line;
    string name;
    string value_text;
    int    equals;
    int    comment;
    real   value;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "params: cannot open %s", path);

    while ($fgets(line, file) > 0) begin
      line_number++;
      comment = -1;
      for (int index = 0; index < line.len(); index++)
        if (line[index] == "#" && comment < 0) comment = index;
      if (comment == 0)
        line = "";
      else if (comment > 0)
        line = line.substr(0, comment - 1);
      line = strip(line);
      if (line.len() == 0) continue;

      equals = -1;
      for (int index = 0; index < line.len(); index++)
        if (line[index] == "=" && equals < 0) equals = index;
      if (equals <= 0 || equals == line.len() - 1)
        $fatal(1, "params: %s line %0d is not 'name = value': %s", path, line_number, line);
      name       = strip(line.substr(0, equals - 1));
      value_text = strip(line.substr(equals + 1, line.len() - 1));
      if (!is_number(value_text) || $sscanf(value_text, "%f", value) != 1)
        $fatal(1, "params: %s line %0d has no number: %s", path, line_number, line);
      if (table_values.exists(name))
        $fatal(1, "params: %s line %0d repeats %s", path, line_number, name);
      table_values[name] = value;
    end
    $fclose(file);
    loaded      = 1;
    loaded_from = path;
    check_complete();
  endfunction

  function automatic real get(string name);
    if (!loaded)
      $fatal(1, "params: %s read before the file was loaded", name);
    if (!table_values.exists(name))
      $fatal(1, "params: %s is missing from %s", name, loaded_from);
    return table_values[name];
  endfunction

  function automatic real positive(string name);
    real value = get(name);
    if (!(value > 0.0))
      $fatal(1, "params: %s must be above zero, is %g", name, value);
    return value;
  endfunction

  // Copies of the values read on every event
  real vco_vctrl  [POINTS];
  real vco_mhz    [BANDS][POINTS];
  real icp_up_ua  [CODES];
  real icp_dn_ua  [CODES];
  real filter_r;
  real filter_c1;
  real filter_c2;
  real filter_vdd;
  real dac_unit_ratio;
  real trim_step_pct;
  real pfd_reset_ps;
  real pfd_min_pulse_ps;
  real div_fb_delay_ps;
  real div_pre_delay_ps;
  real window_cycles;
  real window_centre_cycles;
  real early_offset_ps;
  real vco_noise_linear;

  // Every name the models read is checked here, so that a missing one fails
  // at load and not in the middle of a run.
  function automatic void check_complete();
    real last_vctrl = -1.0;
    void'(positive("f_ref_hz"));
    void'(positive("vmid_v"));
    for (int point = 0; point < POINTS; point++) begin
      real vctrl = get($sformatf("vco_vctrl_v%0d", point));
      if (!(vctrl > last_vctrl))
        $fatal(1, "params: vco_vctrl_v%0d must rise, is %g", point, vctrl);
      last_vctrl       = vctrl;
      vco_vctrl[point] = vctrl;
    end
    for (int band = 0; band < BANDS; band++)
      for (int point = 0; point < POINTS; point++)
        vco_mhz[band][point] = positive($sformatf("vco_mhz_b%0d_v%0d", band, point));
    for (int code = 0; code < CODES; code++) begin
      icp_up_ua[code] = get($sformatf("icp_up_ua_c%0d", code));
      icp_dn_ua[code] = get($sformatf("icp_dn_ua_c%0d", code));
      if (icp_up_ua[code] < 0.0 || icp_dn_ua[code] < 0.0)
        $fatal(1, "params: pump current of code %0d is negative", code);
    end
    filter_r             = positive("r_ohm");
    filter_c1            = positive("c1_f");
    filter_c2            = positive("c2_f");
    filter_vdd           = positive("vdd_v");
    dac_unit_ratio       = positive("dac_unit_ratio");
    trim_step_pct        = positive("trim_step_pct");
    pfd_reset_ps         = positive("pfd_reset_ps");
    pfd_min_pulse_ps     = positive("pfd_min_pulse_ps");
    div_fb_delay_ps      = positive("div_fb_delay_ps");
    div_pre_delay_ps     = positive("div_pre_delay_ps");
    window_cycles        = positive("window_cycles");
    window_centre_cycles = get("window_centre_cycles");
    early_offset_ps      = get("early_offset_ps");
    vco_noise_linear     = $pow(10.0, get("vco_noise_dbc_1mhz") / 10.0);
    void'(positive("vco_flicker_corner_hz"));
    void'(positive("icp_noise_a_rthz"));
  endfunction

  // ---------------------------------------------------------------------------
  // Loop filter
  // ---------------------------------------------------------------------------
  // vctrl (v2) on C2, R in series with C1 (v1). A constant current i for dt:
  //   the mean voltage (C1 v1 + C2 v2)/(C1 + C2) rises as i dt/(C1 + C2),
  //   the difference x = v2 - v1 settles to i R C1/(C1 + C2) with
  //   tau = R C1 C2/(C1 + C2).
  // With hold set, vctrl sits at vmid and C1 relaxes to it through R.

  function automatic void filter_advance(input real v1, input real v2, input real current,
                                         input bit hold, input real vmid, input real dt_s,
                                         output real v1_next, output real v2_next);
    real r      = filter_r;
    real c1     = filter_c1;
    real c2     = filter_c2;
    real total  = c1 + c2;
    real tau    = r * c1 * c2 / total;
    real supply = filter_vdd;
    real mean;
    real difference;
    real settled;

    if (dt_s < 0.0)
      $fatal(1, "filter: time ran backwards by %g s", dt_s);
    if (hold) begin
      v2_next = vmid;
      v1_next = vmid + (v1 - vmid) * $exp(-dt_s / (r * c1));
      return;
    end
    mean       = (c1 * v1 + c2 * v2) / total + current * dt_s / total;
    settled    = current * r * c1 / total;
    difference = settled + (v2 - v1 - settled) * $exp(-dt_s / tau);
    v2_next    = mean + c1 * difference / total;
    v1_next    = mean - c2 * difference / total;

    // The pump cannot drive past its rails.
    if (v2_next > supply) v2_next = supply;
    if (v2_next < 0.0)    v2_next = 0.0;
    if (v1_next > supply) v1_next = supply;
    if (v1_next < 0.0)    v1_next = 0.0;
  endfunction

  function automatic real vctrl_at(real v1, real v2, real current, bit hold, real vmid,
                                   real dt_s);
    real v1_next;
    real v2_next;
    filter_advance(v1, v2, current, hold, vmid, dt_s, v1_next, v2_next);
    return v2_next;
  endfunction

  // ---------------------------------------------------------------------------
  // Oscillator
  // ---------------------------------------------------------------------------
  // Linear between the five points of the band and flat outside them, as the
  // tuning device leaves its range there.

  function automatic real vco_hz(int band, real vctrl);
    int  segment = 0;
    real v_low;
    real v_high;
    real f_low;
    real f_high;
    if (band < 0 || band >= BANDS)
      $fatal(1, "vco: band %0d outside 0..15", band);
    if (vctrl < vco_vctrl[0])          vctrl = vco_vctrl[0];
    if (vctrl > vco_vctrl[POINTS - 1]) vctrl = vco_vctrl[POINTS - 1];
    for (int point = 1; point < POINTS - 1; point++)
      if (vctrl > vco_vctrl[point]) segment = point;
    v_low  = vco_vctrl[segment];
    v_high = vco_vctrl[segment + 1];
    f_low  = vco_mhz[band][segment];
    f_high = vco_mhz[band][segment + 1];
    return 1.0e6 * (f_low + (f_high - f_low) * (vctrl - v_low) / (v_high - v_low));
  endfunction

  // White frequency noise: L(df) = c f0^2 / df^2, so the period jitter
  // variance grows as c per second of run.
  function automatic real jitter_sigma_s(real f_hz, real interval_s);
    real c = vco_noise_linear * 1.0e12 / (f_hz * f_hz);
    return $sqrt(c * interval_s);
  endfunction

  // ---------------------------------------------------------------------------
  // Pump and DAC
  // ---------------------------------------------------------------------------

  function automatic real icp_up_a(int code);
    if (code < 0 || code >= CODES) $fatal(1, "pump: code %0d outside 0..15", code);
    return 1.0e-6 * icp_up_ua[code];
  endfunction

  function automatic real icp_dn_a(int code);
    if (code < 0 || code >= CODES) $fatal(1, "pump: code %0d outside 0..15", code);
    return 1.0e-6 * icp_dn_ua[code];
  endfunction

  function automatic real trim_gain(int trim);
    if (trim < 0 || trim > 63) $fatal(1, "dac: trim %0d outside 0..63", trim);
    return 1.0 + (trim - 32) * trim_step_pct / 100.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Assertions
  // ---------------------------------------------------------------------------
  // A broken timing rule is counted and the run goes on, so that a bench can
  // report it as a figure. Unknown or impossible inputs stop the run.

  int assertion_failures = 0;

  function automatic void flag(string message);
    assertion_failures++;
    if (assertion_failures <= 20)
      $display("assertion: %s", message);
  endfunction

  // ---------------------------------------------------------------------------
  // Seeded normal deviates
  // ---------------------------------------------------------------------------
  // xorshift64 and Box-Muller, so Verilator and Icarus give the same sequence.

  longint unsigned random_state = 64'h9E3779B97F4A7C15;

  function automatic void seed(longint unsigned value);
    random_state = value ^ 64'h9E3779B97F4A7C15;
    if (random_state == 0) random_state = 64'h2545F4914F6CDD1D;
  endfunction

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 7;
    random_state ^= random_state << 17;
    return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real u1 = uniform();
    real u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

endpackage
