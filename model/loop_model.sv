// -----------------------------------------------------------------------------
// loop_model.sv    real-number loop around the control logic
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module loop_model;
  import coufrac_model_pkg::*;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  string params_path   = "model/typical_params.txt";
  string commands_path = "";
  string residual_path = "residual.txt";
  int    n_int         = 19;
  int    frac          = 16384;
  int    mode          = 2;
  int    start         = 1;
  int    seed_value    = 1;
  int    noise         = 0;
  int    hold_cycles   = 256;
  int    measure_edges = 64;
  real   trace_us      = 0.0;
  real   run_us        = 30.0;
  real   step_ps       = 0.0;
  real   step_us       = -1.0;
  real   vco_scale     = 1.0;
  real   vco_force_mhz = 0.0;
  real   icp_scale     = 1.0;
  real   gain_src      = 1.0;
  real   gain_snk      = 1.0;
  real   fault_us      = -1.0;
  real   fault_vco_pct = 0.0;
  int    fault_open    = 0;
  int    trim_hold     = 0;

  localparam real RESET_PS     = 100000.0;
  localparam real FIRST_REF_PS = 12500.0;
  localparam real NEVER_US     = 1000.0;

  real ref_period_ps;
  real n_mean;

  // ---------------------------------------------------------------------------
  // Nets
  // ---------------------------------------------------------------------------

  logic         ref_clock    = 1'b0;
  logic         reset        = 1'b0;
  logic         host_write   = 1'b0;
  logic [4:0]   host_address = '0;
  logic [23:0]  host_data    = '0;
  logic [33:0]  in_vec;
  logic [109:0] out_vec;

  logic         tap, fb, pre, early, up, dn, window;
  logic         ready;
  real          icp_up, icp_dn, vmid, current;
  real          v1, v2, held_current, since_ps, vctrl, f_hz;
  logic         held_hold;
  int           divider_count, ratio_taken, code_moves;
  real          vco_scale_now, icp_scale_now, vco_force_hz;
  logic         noise_on;

  logic [4:0]   ratio;
  logic         sign, dac_en, en, hold, dither;
  logic [47:0]  th;
  logic [5:0]   ts, tk;
  logic [3:0]   band, icp_code;
  logic [23:0]  host_read;
  logic [7:0]   status;

  assign in_vec = {host_data, host_address, host_write, reset, early, fb, ref_clock};
  assign {dither, status, host_read, hold, en, icp_code, band, tk, ts, th, dac_en, sign,
          ratio} = out_vec;

  // ---------------------------------------------------------------------------
  // Logic and blocks
  // ---------------------------------------------------------------------------

  coufrac_ctrl ctrl (.in_vec(in_vec), .out_vec(out_vec));

  bias_model bias (
    .en(en), .icp_code(icp_code), .icp_scale(icp_scale_now),
    .icp_up(icp_up), .icp_dn(icp_dn), .vmid(vmid), .ready(ready)
  );

  vco_model vco (
    .en(ready), .band(band), .v1(v1), .v2(v2), .held_current(held_current),
    .held_hold(held_hold), .vmid(vmid), .since_ps(since_ps), .scale(vco_scale_now),
    .force_hz(vco_force_hz), .noise_on(noise_on), .tap(tap), .vctrl(vctrl), .f_hz(f_hz)
  );

  divider_model divider (
    .tap(tap), .ratio(ratio), .fb(fb), .pre(pre), .count(divider_count),
    .ratio_taken(ratio_taken)
  );

  pfd_model pfd (.ref_clock(ref_clock), .fb(fb), .up(up), .dn(dn));

  early_late_model early_late (.ref_clock(ref_clock), .fb(fb), .early(early));

  pump_dac_model pump_dac (
    .up(up), .dn(dn), .pre(pre), .tap(tap), .dac_en(dac_en), .sign(sign), .th(th),
    .ts(ts), .tk(tk), .hold(hold), .icp_up(icp_up), .icp_dn(icp_dn),
    .gain_src(gain_src), .gain_snk(gain_snk), .current(current), .window(window),
    .code_moves(code_moves)
  );

  loop_filter_model loop_filter (
    .current(current), .hold(hold), .vmid(vmid), .v1(v1), .v2(v2),
    .held_current(held_current), .held_hold(held_hold), .since_ps(since_ps)
  );

  // ---------------------------------------------------------------------------
  // Start
  // ---------------------------------------------------------------------------

  initial begin
    void'($value$plusargs("params=%s", params_path));
    void'($value$plusargs("commands=%s", commands_path));
    void'($value$plusargs("residual=%s", residual_path));
    void'($value$plusargs("n_int=%d", n_int));
    void'($value$plusargs("frac=%d", frac));
    void'($value$plusargs("mode=%d", mode));
    void'($value$plusargs("start=%d", start));
    void'($value$plusargs("seed=%d", seed_value));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("measure_edges=%d", measure_edges));
    void'($value$plusargs("run_us=%f", run_us));
    void'($value$plusargs("trace_us=%f", trace_us));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("step_us=%f", step_us));
    void'($value$plusargs("vco_scale=%f", vco_scale));
    void'($value$plusargs("vco_force_mhz=%f", vco_force_mhz));
    void'($value$plusargs("icp_scale=%f", icp_scale));
    void'($value$plusargs("gain_src=%f", gain_src));
    void'($value$plusargs("gain_snk=%f", gain_snk));
    void'($value$plusargs("fault_us=%f", fault_us));
    void'($value$plusargs("fault_vco_pct=%f", fault_vco_pct));
    void'($value$plusargs("fault_open=%d", fault_open));
    void'($value$plusargs("trim_hold=%d", trim_hold));

    if (run_us <= 0.0 || run_us > 100000.0) $fatal(1, "harness: run_us %g out of range", run_us);
    if (mode < 0 || mode > 3)               $fatal(1, "harness: mode %0d out of range", mode);
    if (hold_cycles < 1)                    $fatal(1, "harness: hold_cycles must be positive");

    load(params_path);
    seed(longint'(seed_value));
    ref_period_ps = 1.0e12 / get("f_ref_hz");
    n_mean        = (mode == 0) ? real'(n_int) : real'(n_int) + real'(frac) / 16777216.0;
    vco_scale_now = vco_scale;
    icp_scale_now = icp_scale;
    vco_force_hz  = vco_force_mhz * 1.0e6;
    noise_on      = (noise != 0);
    $display("params = %s", params_path);
  end

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------
  // The edge k lies at k T plus the phase step once step_us has passed. A
  // positive step delays the reference.

  real ref_rise_ps = -1.0e12;
  real ref_next_ps = FIRST_REF_PS;

  initial begin
    real offset_ps;
    #1;
    for (longint cycle = 0; ; cycle++) begin
      offset_ps   = (step_us >= 0.0 && real'(cycle) * ref_period_ps >= step_us * 1.0e6) ? step_ps : 0.0;
      ref_next_ps = FIRST_REF_PS + real'(cycle) * ref_period_ps + offset_ps;
      #(ref_next_ps - $realtime) ref_clock = 1'b1;
      ref_rise_ps = $realtime;
      ref_next_ps = ref_next_ps + ref_period_ps;
      #(0.5 * ref_period_ps) ref_clock = 1'b0;
    end
  end

  // ---------------------------------------------------------------------------
  // Host
  // ---------------------------------------------------------------------------

  task automatic write_register(int address, int data);
    @(negedge ref_clock);
    host_address = 5'(address);
    host_data    = 24'(data);
    host_write   = 1'b1;
    @(negedge ref_clock);
    host_write   = 1'b0;
  endtask

  // Command file: one "time_us address data" a line, '#' comments. Writes at
  // time 0 go before the start writes, later ones at their time.
  real command_us [$];
  int  command_address [$];
  int  command_data [$];

  task automatic read_commands();
    int    file;
    string line;
    real   at_us;
    int    address;
    int    data;
    int    fields;
    if (commands_path == "") return;
    file = $fopen(commands_path, "r");
    if (file == 0) $fatal(1, "harness: cannot open %s", commands_path);
    while ($fgets(line, file) > 0) begin
      line = strip(line);
      if (line.len() == 0 || line[0] == "#") continue;
      fields = $sscanf(line, "%f %d %d", at_us, address, data);
      if (fields != 3) $fatal(1, "harness: command line garbled: %s", line);
      command_us.push_back(at_us);
      command_address.push_back(address);
      command_data.push_back(data);
    end
    $fclose(file);
  endtask

  initial begin
    #1;
    read_commands();
    reset = 1'b1;
    #(RESET_PS);
    @(negedge ref_clock);
    reset = 1'b0;
    repeat (2) @(negedge ref_clock);

    foreach (command_us[index])
      if (command_us[index] <= 0.0) write_register(command_address[index], command_data[index]);
    if (start != 0) begin
      write_register(1, n_int);
      if (mode != 0) write_register(2, frac);
      write_register(0, mode | 4 | (trim_hold != 0 ? 8 : 0));
    end
    foreach (command_us[index])
      if (command_us[index] > 0.0) begin
        if (command_us[index] * 1.0e6 > $realtime) #(command_us[index] * 1.0e6 - $realtime);
        write_register(command_address[index], command_data[index]);
      end
  end

  // ---------------------------------------------------------------------------
  // Faults
  // ---------------------------------------------------------------------------
  // At fault_us the oscillator moves by fault_vco_pct and, with fault_open,
  // the pump stops, so that the loop cannot pull back.

  initial begin
    #1;
    if (fault_us >= 0.0) begin
      #(fault_us * 1.0e6);
      fault_applied = 1;
      vco_scale_now = vco_scale * (1.0 + fault_vco_pct / 100.0);
      if (vco_force_hz > 0.0) vco_force_hz = vco_force_hz * (1.0 + fault_vco_pct / 100.0);
      if (fault_open != 0) icp_scale_now = 0.0;
    end
  end

  // ---------------------------------------------------------------------------
  // Trace
  // ---------------------------------------------------------------------------
  // +trace_us=T prints the trims, band, state and vctrl every T us.

  initial begin
    #1;
    if (trace_us > 0.0)
      forever begin
        #(trace_us * 1.0e6);
        $display("trace %.3f us: trim_src %0d trim_snk %0d band %0d state %0d lock %0d vctrl %.4f",
                 $realtime * 1.0e-6, ts, tk, band, status[7:5], status[0], vctrl);
      end
  end

  // ---------------------------------------------------------------------------
  // Status
  // ---------------------------------------------------------------------------
  // Read on the falling ref edge, where the logic's outputs are settled.

  real lock_rise_ps     = -1.0;
  real first_lock_ps    = -1.0;
  real loss_ps          = -1.0;
  real alarm_ps         = -1.0;
  real timeout_ps       = -1.0;
  real range_ps         = -1.0;
  int  lock_rises       = 0;
  int  lock_held        = 0;
  int  lock_longest     = 0;
  int  moves_in_lock    = 0;
  real trim_src_sum     = 0.0;
  real trim_snk_sum     = 0.0;
  int  trim_samples     = 0;
  int  band_at_lock     = -1;
  logic [7:0] last_status = '0;

  always @(negedge ref_clock) begin
    if (!reset) begin
      if ($isunknown(out_vec))
        flag($sformatf("harness: logic output unknown at %.0f ps", $realtime));
      if (status[0] && !last_status[0]) begin
        lock_rises++;
        lock_rise_ps = $realtime;
        lock_held    = 0;
        if (first_lock_ps < 0.0) begin
          first_lock_ps = $realtime;
          band_at_lock  = int'(band);
        end
      end
      if (status[0]) lock_held++;
      if ($realtime >= 0.75 * run_us * 1.0e6) begin
        trim_src_sum += real'(ts);
        trim_snk_sum += real'(tk);
        trim_samples++;
      end
      if (lock_held > lock_longest) lock_longest = lock_held;
      if (status[1] && loss_ps < 0.0)    loss_ps    = $realtime;
      if (status[2] && alarm_ps < 0.0)   alarm_ps   = $realtime;
      if (status[4] && timeout_ps < 0.0) timeout_ps = $realtime;
      if (status[3] && range_ps < 0.0)   range_ps   = $realtime;
      last_status = status;
    end
  end

  // Trims valid and the trim at the nearby word, from the logic's own nets
  real trims_valid_ps = -1.0;
  real nearby_ps      = -1.0;
  real kept_ps        = -1.0;

  always @(negedge ref_clock) begin
    if (!reset) begin
      if (ctrl.trims_valid && trims_valid_ps < 0.0) trims_valid_ps = $realtime;
      if (ctrl.nearby && nearby_ps < 0.0)           nearby_ps      = $realtime;
      if (ctrl.trims_kept && kept_ps < 0.0)         kept_ps        = $realtime;
    end
  end

  // A code that moves inside the DAC window breaks the pump_dac's timing.
  bit fault_applied = 0;

  always @(code_moves) begin
    if (status[0] && !fault_applied) begin
      moves_in_lock++;
      flag($sformatf("pump_dac: code moved inside the window in lock at %.0f ps", $realtime));
    end
  end

  // ---------------------------------------------------------------------------
  // Dither correlation
  // ---------------------------------------------------------------------------
  // On the falling ref edge k, before the logic's registers move, the code
  // and the early bit belong to fb edge k and the dither shown two falling
  // edges before was applied to edge k - 1. An edge with abs(c) <= 1 after a
  // dithered edge is a sample, classed by D_mash of edge k - 1, rebuilt as
  // (c + 16)/32 - p to within 1/64 cycle: near +1/2 the sink half acted on
  // it, near -1/2 the source half. The product is +1 when early equals that
  // dither, so a weak half gives a positive mean.

  int  code_now;
  int  code_before     = 0;
  bit  dither_before   = 0;
  bit  dither_before_2 = 0;
  real product_source  = 0.0;
  real product_sink    = 0.0;
  int  samples_source  = 0;
  int  samples_sink    = 0;

  always @(negedge ref_clock) begin
    real d_mash_before;
    int  product;
    if (!reset && dac_en === 1'b1) begin
      code_now      = (sign ? 1 : -1) * $countones(th);
      d_mash_before = (real'(code_before) + 16.0) / 32.0 - real'(dither_before_2);
      product       = (early == dither_before_2) ? 1 : -1;
      if (code_now >= -1 && code_now <= 1 && status[0]) begin
        if (d_mash_before >= 0.5 - 1.0 / 32.0) begin
          product_sink += product;
          samples_sink++;
        end else if (d_mash_before <= -0.5 + 1.0 / 32.0) begin
          product_source += product;
          samples_source++;
        end
      end
      code_before     = code_now;
      dither_before_2 = dither_before;
      dither_before   = dither;
    end
  end

  // ---------------------------------------------------------------------------
  // Residual
  // ---------------------------------------------------------------------------
  // D is rebuilt from the counts: each fb edge adds the ratio of the interval
  // it ends less N, which is the logic's own sum, and it restarts at each
  // change of sequencer state. A constant offset of D therefore remains and
  // the figures take the residual less its mean.

  int  residual_file;
  int  fb_edges      = 0;
  real fb_rise_ps    = -1.0;
  real d_rebuilt     = 0.0;
  logic [2:0] d_state = '0;
  real residual_ps   [$];
  bit  residual_lock [$];

  // +residual=none writes no file, for long runs.
  initial begin
    #1;
    if (residual_path == "none") begin
      residual_file = 0;
    end else begin
      residual_file = $fopen(residual_path, "w");
      if (residual_file == 0) $fatal(1, "harness: cannot write %s", residual_path);
      $fdisplay(residual_file, "# N = %.9f, mode %0d; D rebuilt from the counts, in VCO cycles",
                n_mean, mode);
      $fdisplay(residual_file, "# edge t_fb_ps t_ref_ps ratio d_cycles tvco_ps residual_ps state lock");
    end
  end

  always @(posedge fb) begin
    real t_ref;
    real tvco_ps;
    real residual;
    if (fb_rise_ps >= 0.0 && ratio_taken > 0) begin
      if (status[7:5] != d_state) begin
        d_state   = status[7:5];
        d_rebuilt = 0.0;
      end
      d_rebuilt += real'(ratio_taken) - n_mean;
      tvco_ps    = ($realtime - fb_rise_ps) / real'(ratio_taken);
      t_ref      = ($realtime - ref_rise_ps < ref_next_ps - $realtime) ? ref_rise_ps : ref_next_ps;
      residual   = ($realtime - t_ref) - d_rebuilt * tvco_ps;
      if (residual_file != 0)
        $fdisplay(residual_file, "%0d %.3f %.3f %0d %.9f %.4f %.4f %0d %0d", fb_edges,
                  $realtime, t_ref, ratio_taken, d_rebuilt, tvco_ps, residual, status[7:5],
                  status[0]);
      residual_ps.push_back(residual);
      residual_lock.push_back(status[0]);
      if (residual_ps.size() > measure_edges) begin
        void'(residual_ps.pop_front());
        void'(residual_lock.pop_front());
      end
    end
    fb_rise_ps = $realtime;
    fb_edges++;
  end

  // ---------------------------------------------------------------------------
  // End of run
  // ---------------------------------------------------------------------------

  function automatic string us(real time_ps);
    return (time_ps < 0.0) ? "-1" : $sformatf("%.4f", time_ps * 1.0e-6);
  endfunction

  initial begin
    real lock_us;
    real mean;
    real low;
    real high;
    real square;
    bit  all_locked;
    #1;
    #(run_us * 1.0e6 - 1.0);

    if (status[0] && lock_held >= hold_cycles)
      lock_us = lock_rise_ps * 1.0e-6;
    else
      lock_us = NEVER_US;

    mean       = 0.0;
    square     = 0.0;
    low        = 1.0e30;
    high       = -1.0e30;
    all_locked = residual_ps.size() == measure_edges;
    foreach (residual_ps[index]) begin
      mean += residual_ps[index] / residual_ps.size();
      if (!residual_lock[index]) all_locked = 0;
    end
    foreach (residual_ps[index]) begin
      square += (residual_ps[index] - mean) ** 2 / residual_ps.size();
      if (residual_ps[index] < low)  low  = residual_ps[index];
      if (residual_ps[index] > high) high = residual_ps[index];
    end

    $display("lock_us = %.4f", lock_us);
    $display("locked = %0d", status[0] && lock_held >= hold_cycles);
    $display("first_lock_us = %s", us(first_lock_ps));
    $display("lock_rises = %0d", lock_rises);
    $display("lock_held_cycles = %0d", status[0] ? lock_held : 0);
    $display("lock_longest_cycles = %0d", lock_longest);
    $display("band_at_lock = %0d", band_at_lock);
    $display("loss_us = %s", us(loss_ps));
    $display("alarm_us = %s", us(alarm_ps));
    $display("timeout_us = %s", us(timeout_ps));
    $display("range_error_us = %s", us(range_ps));
    $display("status = %0d", status);
    $display("state = %0d", status[7:5]);
    $display("band = %0d", band);
    $display("icp_code = %0d", icp_code);
    $display("trims_valid = %0d", ctrl.trims_valid);
    $display("nearby = %0d", ctrl.nearby);
    $display("trims_valid_us = %s", us(trims_valid_ps));
    $display("nearby_us = %s", us(nearby_ps));
    $display("kept_us = %s", us(kept_ps));
    $display("trim_src = %0d", ts);
    $display("trim_snk = %0d", tk);
    $display("trim_src_mean = %.3f", trim_src_sum / trim_samples);
    $display("trim_snk_mean = %.3f", trim_snk_sum / trim_samples);
    $display("vctrl_v = %.4f", vctrl);
    $display("f_vco_mhz = %.4f", f_hz * 1.0e-6);
    $display("fb_edges = %0d", fb_edges);
    $display("residual_edges = %0d", residual_ps.size());
    $display("residual_locked = %0d", all_locked);
    $display("residual_pp_ps = %.3f", (residual_ps.size() > 0) ? high - low : 1.0e6);
    $display("residual_rms_ps = %.3f", (residual_ps.size() > 0) ? $sqrt(square) : 1.0e6);
    $display("correlation_source = %.4f", (samples_source > 0) ? product_source / samples_source : 0.0);
    $display("correlation_sink = %.4f", (samples_sink > 0) ? product_sink / samples_sink : 0.0);
    $display("samples_source = %0d", samples_source);
    $display("samples_sink = %0d", samples_sink);
    $display("window_code_moves = %0d", code_moves);
    $display("window_code_moves_in_lock = %0d", moves_in_lock);
    $display("assertion_failures = %0d", assertion_failures);
    if (residual_file != 0) $fclose(residual_file);
    read_back();
    $finish;
  end

  task automatic read_back();
    string names [7] = '{"ctrl", "n_int", "frac", "trim_src", "trim_snk", "band", "status"};
    for (int address = 0; address < 7; address++) begin
      @(negedge ref_clock);
      host_address = 5'(address);
      repeat (2) @(negedge ref_clock);
      $display("register_%s = %0d", names[address], host_read);
    end
  endtask

endmodule
