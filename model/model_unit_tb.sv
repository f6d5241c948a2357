// -----------------------------------------------------------------------------
// model_unit_tb.sv    known-answer runs of single block models
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module model_unit_tb;
  import coufrac_model_pkg::*;

  string params_path = "";
  string test        = "";

  // ---------------------------------------------------------------------------
  // Stimulus nets
  // ---------------------------------------------------------------------------

  logic        tap_source = 1'b0;
  logic        ref_clock  = 1'b0;
  logic        fb_source  = 1'b0;
  logic        en         = 1'b0;
  logic [3:0]  band       = 4'd0;
  logic [4:0]  ratio      = 5'd19;
  logic        hold       = 1'b0;
  logic        dac_en     = 1'b0;
  logic        sign       = 1'b0;
  logic [47:0] th         = '0;
  logic [5:0]  ts         = 6'd32;
  logic [5:0]  tk         = 6'd32;
  logic        up_source  = 1'b0;
  logic        dn_source  = 1'b0;
  real         current_in = 0.0;
  real         vmid       = 0.9;
  real         icp        = 100.0e-6;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  real  v1, v2, held_current, since_ps, vctrl, f_hz;
  logic held_hold, tap;
  vco_model vco (
    .en(en), .band(band), .v1(v1), .v2(v2), .held_current(held_current),
    .held_hold(held_hold), .vmid(vmid), .since_ps(since_ps), .scale(1.0), .force_hz(0.0),
    .noise_on(1'b0), .tap(tap), .vctrl(vctrl), .f_hz(f_hz)
  );

  loop_filter_model loop_filter (
    .current(current_in), .hold(hold), .vmid(vmid), .v1(v1), .v2(v2),
    .held_current(held_current), .held_hold(held_hold), .since_ps(since_ps)
  );

  logic fb, pre;
  int   count, ratio_taken;
  divider_model divider (
    .tap(tap_source), .ratio(ratio), .fb(fb), .pre(pre), .count(count),
    .ratio_taken(ratio_taken)
  );

  logic up, dn;
  pfd_model pfd (.ref_clock(ref_clock), .fb(fb_source), .up(up), .dn(dn));

  logic early;
  early_late_model early_late (.ref_clock(ref_clock), .fb(fb_source), .early(early));

  real  current;
  logic window;
  int   code_moves;
  pump_dac_model pump_dac (
    .up(up_source), .dn(dn_source), .pre(pre), .tap(tap_source), .dac_en(dac_en),
    .sign(sign), .th(th), .ts(ts), .tk(tk), .hold(hold), .icp_up(icp), .icp_dn(icp),
    .gain_src(1.0), .gain_snk(1.0), .current(current), .window(window),
    .code_moves(code_moves)
  );

  // ---------------------------------------------------------------------------
  // Runs
  // ---------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "unit: no +params");
    if (!$value$plusargs("test=%s", test))          $fatal(1, "unit: no +test");
    load(params_path);
    case (test)
      "vco":         run_vco();
      "divider":     run_divider();
      "filter":      run_filter();
      "pfd":         run_pfd();
      "early_late":  run_early_late();
      "dac":         run_dac();
      "rules":       run_rules();
      "load":        $display("loaded = 1");
      default:       $fatal(1, "unit: unknown test %s", test);
    endcase
    $finish;
  end

  // Frequency over 1000 tap periods at the vctrl given by +vctrl0
  task automatic run_vco();
    real first_ps;
    int  read_band = 0;
    void'($value$plusargs("band=%d", read_band));
    band = 4'(read_band);
    #1000 en = 1'b1;
    repeat (10) @(posedge tap);
    first_ps = $realtime;
    repeat (1000) @(posedge tap);
    $display("f_mhz = %.6f", 1000.0 / (($realtime - first_ps) * PS) * 1.0e-6);
  endtask

  // fb period and pre lead at ratio +ratio over a 1 ns tap
  task automatic run_divider();
    real fb_ps [$];
    real pre_ps [$];
    int  read_ratio = 19;
    void'($value$plusargs("ratio=%d", read_ratio));
    ratio = 5'(read_ratio);
    fork
      forever #500 tap_source = ~tap_source;
      forever @(posedge fb)  fb_ps.push_back($realtime);
      forever @(posedge pre) pre_ps.push_back($realtime);
    join_none
    #(200.0 * 1000.0);
    $display("fb_period_ps = %.3f", fb_ps[fb_ps.size() - 1] - fb_ps[fb_ps.size() - 2]);
    $display("pre_to_fb_ps = %.3f", fb_ps[fb_ps.size() - 1] - pre_ps[pre_ps.size() - 1]);
    $display("assertion_failures = %0d", assertion_failures);
  endtask

  // vctrl over a current step of +current_ua from +vctrl0, every 10 ns
  task automatic run_filter();
    real step_ua = 10.0;
    real start_ps;
    void'($value$plusargs("current_ua=%f", step_ua));
    #1000;
    start_ps   = $realtime;
    current_in = step_ua * 1.0e-6;
    for (int sample = 1; sample <= 100; sample++) begin
      #10000;
      $display("vctrl %.1f %.9f", $realtime - start_ps,
               vctrl_at(v1, v2, held_current, held_hold, vmid, ($realtime - since_ps) * PS));
    end
    current_in = 0.0;
    #1;
    $display("v1_end = %.9f", v1);
    $display("v2_end = %.9f", v2);
  endtask

  // up and dn widths for fb +lag_ps after ref (negative: fb first)
  task automatic run_pfd();
    real lag_ps = 100.0;
    real up_rise, up_fall, dn_rise, dn_fall;
    void'($value$plusargs("lag_ps=%f", lag_ps));
    fork
      begin #(10000.0) ref_clock = 1'b1; end
      begin #(10000.0 + lag_ps) fb_source = 1'b1; end
      begin @(posedge up) up_rise = $realtime; @(negedge up) up_fall = $realtime; end
      begin @(posedge dn) dn_rise = $realtime; @(negedge dn) dn_fall = $realtime; end
    join
    $display("up_ps = %.3f", up_fall - up_rise);
    $display("dn_ps = %.3f", dn_fall - dn_rise);
  endtask

  // early for fb +lag_ps after ref, read on the falling ref edge
  task automatic run_early_late();
    real lag_ps = 20.0;
    void'($value$plusargs("lag_ps=%f", lag_ps));
    fork
      begin #(10000.0) ref_clock = 1'b1; #12500.0 ref_clock = 1'b0; end
      begin #(10000.0 + lag_ps) fb_source = 1'b1; end
    join
    $display("early = %0d", early);
  endtask

  // Charge of one window at +units with +sign, tap of 1 ns, ratio 19
  task automatic run_dac();
    real charge = 0.0;
    real last_ps;
    real last_current;
    int  units = 16;
    int  read_sign = 1;
    void'($value$plusargs("units=%d", units));
    void'($value$plusargs("sign=%d", read_sign));
    th     = (48'd1 << units) - 48'd1;
    sign   = read_sign[0];
    dac_en = 1'b1;
    fork
      forever #500 tap_source = ~tap_source;
    join_none
    @(posedge fb);
    @(posedge pre);
    last_ps      = $realtime;
    last_current = current;
    while (!($realtime > last_ps + 10000.0 && !window)) begin
      @(current or window);
      charge      += last_current * ($realtime - last_ps) * PS;
      last_ps      = $realtime;
      last_current = current;
      if (!window && charge != 0.0) break;
    end
    $display("charge_fc = %.6f", charge * 1.0e15);
    $display("assertion_failures = %0d", assertion_failures);
  endtask

  // A ratio moved inside its period and a broken thermometer, one flag each
  task automatic run_rules();
    fork
      forever #500 tap_source = ~tap_source;
    join_none
    @(posedge fb);
    #(5000.0) ratio = 5'd20;
    @(posedge fb);
    #(1000.0) th = 48'b101;
    #(1000.0);
    $display("assertion_failures = %0d", assertion_failures);
  endtask

endmodule
