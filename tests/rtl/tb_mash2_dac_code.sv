// -----------------------------------------------------------------------------
// tb_mash2_dac_code.sv    self-checking testbench of modulator and DAC code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_mash2_dac_code;

  localparam longint ONE     = 64'sd16777216;
  localparam longint ONE_DAC = 64'sd524288;
  localparam int     PERIOD  = 25;

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------

  // fb rises 1 ns after ref, ref falls half a period later.
  logic ref_clock = 1'b0;
  logic fb        = 1'b0;

  always begin
    ref_clock = 1'b1;
    #1;
    fb = 1'b1;
    #9;
    fb = 1'b0;
    #2.5;
    ref_clock = 1'b0;
    #12.5;
  end

  // ---------------------------------------------------------------------------
  // Logic under test
  // ---------------------------------------------------------------------------

  logic               reset        = 1'b1;
  logic               modulator_en = 1'b0;
  logic               dither_en    = 1'b0;
  logic               dac_enable   = 1'b0;
  logic        [4:0]  n_int        = 5'd19;
  logic        [23:0] frac         = 24'd0;
  logic        [4:0]  ratio;
  logic signed [26:0] d;
  logic signed [26:0] d_mash;
  logic               p;
  logic signed [6:0]  code;
  logic               sign;
  logic        [47:0] th;
  logic               dac_en;

  mash2 modulator (
    .fb           (fb),
    .reset        (reset),
    .modulator_en (modulator_en),
    .dither_en    (dither_en),
    .n_int        (n_int),
    .frac         (frac),
    .ratio        (ratio),
    .d            (d),
    .d_mash       (d_mash),
    .p            (p)
  );

  dac_code requantizer (
    .ref_clock (ref_clock),
    .reset     (reset),
    .enable    (dac_enable),
    .d         (d),
    .code      (code),
    .sign      (sign),
    .th        (th),
    .dac_en    (dac_en)
  );

  // Second requantizer for known codes.
  logic signed [26:0] probe_d      = '0;
  logic               probe_reset  = 1'b1;
  logic               probe_enable = 1'b1;
  logic signed [6:0]  probe_code;
  logic               probe_sign;
  logic        [47:0] probe_th;
  logic               probe_dac_en;

  dac_code probe (
    .ref_clock (ref_clock),
    .reset     (probe_reset),
    .enable    (probe_enable),
    .d         (probe_d),
    .code      (probe_code),
    .sign      (probe_sign),
    .th        (probe_th),
    .dac_en    (probe_dac_en)
  );

  // ---------------------------------------------------------------------------
  // Check bookkeeping
  // ---------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cycle statistics
  // ---------------------------------------------------------------------------

  longint ratio_sum;
  longint expected_d;
  longint code_error_sum;
  int     cycles_run;
  int     ratio_low;
  int     ratio_high;
  longint d_low;
  longint d_high;
  int     code_low;
  int     code_high;
  int     dither_ones;
  int     d_mismatches;
  int     code_mismatches;
  int     thermometer_mismatches;
  int     shaping_misses;
  int     split_mismatches;
  int     integer_misses;

  task automatic clear_statistics;
    ratio_sum              = 0;
    expected_d             = 0;
    code_error_sum         = 0;
    cycles_run             = 0;
    ratio_low              = 99;
    ratio_high             = -99;
    d_low                  = 64'sh7fffffffffffffff;
    d_high                 = -64'sh7fffffffffffffff;
    code_low               = 99;
    code_high              = -99;
    dither_ones            = 0;
    d_mismatches           = 0;
    code_mismatches        = 0;
    thermometer_mismatches = 0;
    shaping_misses         = 0;
    split_mismatches       = 0;
    integer_misses         = 0;
  endtask

  // Inputs change 5 ns before ref rises, away from every clock edge.
  task automatic next_cycle;
    @(posedge ref_clock);
    #(PERIOD - 5);
  endtask

  task automatic release_reset;
    reset = 1'b1;
    repeat (2) next_cycle();
    reset = 1'b0;
  endtask

  // One reference cycle: sample the modulator after fb rises and the code
  // after ref falls.
  task automatic run(input int cycles);
    longint magnitude;
    longint target;
    longint quantized;

    repeat (cycles) begin
      @(posedge fb);
      #2;
      cycles_run++;
      ratio_sum += longint'(ratio) - longint'(n_int);
      ratio_low  = (int'(ratio) < ratio_low)  ? int'(ratio) : ratio_low;
      ratio_high = (int'(ratio) > ratio_high) ? int'(ratio) : ratio_high;
      d_low      = (d < d_low)  ? d : d_low;
      d_high     = (d > d_high) ? d : d_high;
      dither_ones += p;

      if (modulator_en) begin
        expected_d += (longint'(ratio) - longint'(n_int)) * ONE - longint'(frac);
        if (longint'(d) != expected_d)
          d_mismatches++;
      end else if (ratio != n_int || d != 0) begin
        integer_misses++;
      end

      if (longint'(d_mash) + longint'(p) * ONE != longint'(d))
        split_mismatches++;

      @(negedge ref_clock);
      #2;
      if (dac_enable) begin
        code_low  = (code < code_low)  ? code : code_low;
        code_high = (code > code_high) ? code : code_high;

        // 32 (D - 1/2) and the code, both in units of 2^-19
        target    = longint'(d) - 64'sd16 * ONE_DAC;
        quantized = longint'(code) * ONE_DAC;
        if (quantized - target >= ONE_DAC || target - quantized >= ONE_DAC)
          code_mismatches++;
        code_error_sum += quantized - target;
        if (code_error_sum > ONE_DAC / 2 || code_error_sum < -ONE_DAC / 2)
          shaping_misses++;

        magnitude = (code < 0) ? -code : code;
        if (th != (48'd1 << magnitude) - 48'd1 || sign != (code > 0) || dac_en != 1'b1)
          thermometer_mismatches++;
      end else if (code != 0 || th != 0 || sign != 0 || dac_en != 0) begin
        thermometer_mismatches++;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Modes
  // ---------------------------------------------------------------------------

  task automatic set_mode(input int mode);
    modulator_en = mode != 0;
    dither_en    = mode == 2;
    dac_enable   = mode == 2;
  endtask

  task automatic start(input int mode, input int integer_part, input longint fraction);
    set_mode(mode);
    n_int = 5'(integer_part);
    frac  = 24'(fraction);
    release_reset();
    clear_statistics();
  endtask

  function automatic string word(input int integer_part, input longint fraction);
    return $sformatf("%0d + %0d/2^24", integer_part, fraction);
  endfunction

  // Exact mean: after 2^(k+1) cycles from reset both accumulators are back
  // at zero for a fraction m/2^k with m odd.
  task automatic check_exact_mean(input int integer_part, input longint fraction,
                                  input int period_bits);
    longint cycles;

    cycles = 64'sd1 << (period_bits + 1);
    start(1, integer_part, fraction);
    run(int'(cycles));
    check($sformatf("mean ratio exact over %0d cycles at %s", cycles, word(integer_part, fraction)),
          ratio_sum * ONE == cycles * fraction,
          $sformatf("sum of ratio - n_int %0d, expected %0d/2^24", ratio_sum, cycles * fraction));
    check($sformatf("D equals running sum at %s, mode 1", word(integer_part, fraction)),
          d_mismatches == 0, $sformatf("%0d mismatches", d_mismatches));
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  int     random_seed = 20261220;
  int     random_fraction;
  int     known_ratio[4];
  longint known_d[4];
  bit     known_ok;
  bit     unknown_seen;
  logic   [115:0] outputs;

  initial begin
    clear_statistics();

    // Known answer at 19 + 1/2
    start(1, 19, 64'sd8388608);
    known_ok = 1'b1;
    for (int edge_index = 0; edge_index < 4; edge_index++) begin
      @(posedge fb);
      #2;
      known_ratio[edge_index] = ratio;
      known_d[edge_index]     = d;
    end
    known_ok = known_ratio[0] == 19 && known_ratio[1] == 20 && known_ratio[2] == 20
            && known_ratio[3] == 19 && known_d[0] == -ONE / 2 && known_d[1] == 0
            && known_d[2] == ONE / 2 && known_d[3] == 0;
    check("ratio and D sequence at 19 + 1/2 is 19 20 20 19, -1/2 0 +1/2 0", known_ok,
          $sformatf("ratios %0d %0d %0d %0d, D %0d %0d %0d %0d (2^-24)",
                    known_ratio[0], known_ratio[1], known_ratio[2], known_ratio[3],
                    known_d[0], known_d[1], known_d[2], known_d[3]));

    // Exact means in fractional mode
    check_exact_mean(19, 64'sd16384,    10);
    check_exact_mean(19, 64'sd4194304,  2);
    check_exact_mean(17, 64'sd6291456,  3);
    check_exact_mean(16, 64'sd5242880,  4);
    check_exact_mean(16, 64'sd16760832, 10);
    check_exact_mean(20, 64'sd8392704,  12);

    // Random word against the running sum
    random_fraction = $urandom(random_seed) & 32'h00ffffff;
    start(1, 18, random_fraction);
    run(20000);
    check($sformatf("D equals running sum at %s, mode 1", word(18, random_fraction)),
          d_mismatches == 0, $sformatf("%0d mismatches", d_mismatches));
    check($sformatf("D within -1 to +1 at %s, mode 1", word(18, random_fraction)),
          d_low > -ONE && d_high < ONE, $sformatf("D from %0d to %0d (2^-24)", d_low, d_high));
    check($sformatf("mean ratio within 2/L of N at %s", word(18, random_fraction)),
          (ratio_sum * ONE - 20000 * longint'(random_fraction)) < 2 * ONE
          && (ratio_sum * ONE - 20000 * longint'(random_fraction)) > -2 * ONE,
          $sformatf("sum of ratio - n_int %0d", ratio_sum));

    // Cancelled mode at the extreme words
    for (int word_index = 0; word_index < 4; word_index++) begin
      int     integer_part;
      longint fraction;

      case (word_index)
        0: begin integer_part = 16; fraction = 64'sd1;        end
        1: begin integer_part = 16; fraction = ONE - 1;       end
        2: begin integer_part = 20; fraction = ONE - 1;       end
        default: begin integer_part = 19; fraction = 64'sd16384; end
      endcase

      start(2, integer_part, fraction);
      run(20000);
      check($sformatf("ratio within 14 to 23 at %s, mode 2", word(integer_part, fraction)),
            ratio_low >= 14 && ratio_high <= 23,
            $sformatf("ratio from %0d to %0d", ratio_low, ratio_high));
      check($sformatf("D equals running sum at %s, mode 2", word(integer_part, fraction)),
            d_mismatches == 0 && split_mismatches == 0,
            $sformatf("%0d sum and %0d split mismatches", d_mismatches, split_mismatches));
      check($sformatf("D within -1 to +2 at %s, mode 2", word(integer_part, fraction)),
            d_low > -ONE && d_high < 2 * ONE, $sformatf("D from %0d to %0d (2^-24)", d_low, d_high));
      check($sformatf("dither active at %s, mode 2", word(integer_part, fraction)),
            dither_ones > 9000 && dither_ones < 11000, $sformatf("%0d ones in 20000", dither_ones));
      check($sformatf("code within -48 to +48 at %s", word(integer_part, fraction)),
            code_low >= -48 && code_high <= 48, $sformatf("code from %0d to %0d", code_low, code_high));
      check($sformatf("code within 1 of 32 (D - 1/2) at %s", word(integer_part, fraction)),
            code_mismatches == 0, $sformatf("%0d misses", code_mismatches));
      check($sformatf("code error sum within 1/2 at %s", word(integer_part, fraction)),
            shaping_misses == 0, $sformatf("%0d misses", shaping_misses));
      check($sformatf("th thermometer of |code| with sign at %s", word(integer_part, fraction)),
            thermometer_mismatches == 0, $sformatf("%0d mismatches", thermometer_mismatches));
    end

    // Word and dither changed while running
    start(2, 19, 64'sd16384);
    run(3000);
    frac = 24'(random_fraction);
    run(3000);
    dither_en = 1'b0;
    run(3000);
    check("D equals running sum across word and dither changes",
          d_mismatches == 0 && split_mismatches == 0,
          $sformatf("%0d sum and %0d split mismatches", d_mismatches, split_mismatches));

    // Reset while running
    start(2, 19, random_fraction);
    run(500);
    reset = 1'b1;
    @(posedge fb);
    #2;
    check("reset gives ratio n_int and D 0", ratio == 19 && d == 0 && p == 0,
          $sformatf("ratio %0d, D %0d (2^-24)", ratio, d));
    @(negedge ref_clock);
    #2;
    check("reset clears code, sign, th and dac_en",
          code == 0 && sign == 0 && th == 0 && dac_en == 0,
          $sformatf("code %0d, sign %b, dac_en %b", code, sign, dac_en));
    // Icarus 13 reports x for $isunknown of a long concatenation, so the
    // outputs are gathered into one vector first.
    outputs = {ratio, d, d_mash, p, code, sign, th, dac_en};
    unknown_seen = $isunknown(outputs);
    check("no unknown output after reset", !unknown_seen, "x or z present");

    // Integer mode
    start(0, 17, random_fraction);
    run(2000);
    check("mode 0 keeps ratio n_int and D 0", integer_misses == 0 && ratio_low == 17 && ratio_high == 17,
          $sformatf("%0d misses", integer_misses));
    check("DAC off gives code 0 and th 0", thermometer_mismatches == 0,
          $sformatf("%0d mismatches", thermometer_mismatches));

    // Known codes from the probe
    probe_reset = 1'b0;
    probe_d     = '0;
    @(negedge ref_clock);
    #2;
    check("D 0 gives code -16 on the source half",
          probe_code == -16 && probe_sign == 0 && probe_th == 48'h00000000ffff && probe_dac_en,
          $sformatf("code %0d, sign %b, th %h", probe_code, probe_sign, probe_th));
    probe_d = 27'sd25165824;
    @(negedge ref_clock);
    #2;
    check("D 3/2 gives code +32 on the sink half",
          probe_code == 32 && probe_sign == 1 && probe_th == 48'h0000ffffffff,
          $sformatf("code %0d, sign %b, th %h", probe_code, probe_sign, probe_th));
    probe_d = 27'sd8650752;
    known_ok = 1'b1;
    for (int edge_index = 0; edge_index < 4; edge_index++) begin
      @(negedge ref_clock);
      #2;
      known_ok &= probe_code == ((edge_index % 2 == 0) ? 1 : 0);
    end
    check("D 1/2 + 1/64 alternates codes 1 and 0", known_ok, $sformatf("last code %0d", probe_code));
    probe_d = 27'sd50331648;
    @(negedge ref_clock);
    #2;
    check("D 3 clamps to +48", probe_code == 48 && probe_th == {48{1'b1}} && probe_sign,
          $sformatf("code %0d", probe_code));
    probe_d = -27'sd33554432;
    @(negedge ref_clock);
    #2;
    check("D -2 clamps to -48", probe_code == -48 && probe_th == {48{1'b1}} && !probe_sign,
          $sformatf("code %0d", probe_code));
    probe_d = 27'sd8388608;
    @(negedge ref_clock);
    #2;
    check("error held within 1/2 after overload", probe_code >= -1 && probe_code <= 1,
          $sformatf("code %0d", probe_code));
    probe_enable = 1'b0;
    @(negedge ref_clock);
    #2;
    check("enable low clears the probe", probe_code == 0 && probe_th == 0 && !probe_dac_en,
          $sformatf("code %0d", probe_code));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
