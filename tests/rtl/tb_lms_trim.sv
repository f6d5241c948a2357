// -----------------------------------------------------------------------------
// tb_lms_trim.sv    self-checking testbench of the LMS trim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_lms_trim;

  localparam int PERIOD = 25;

  // D_mash values, 24 fractional bits
  localparam logic signed [26:0] SINK_SIDE   = 27'sd10066330;    // +0.6
  localparam logic signed [26:0] SOURCE_SIDE = -27'sd10066330;   // -0.6
  localparam logic signed [26:0] MIDDLE      = 27'sd0;
  localparam logic signed [26:0] NEITHER     = 27'sd5872026;     // +0.35
  localparam logic signed [26:0] CANDIDATE   = 27'sd8388608;     // +0.5

  logic               ref_clock   = 1'b0;
  logic               reset       = 1'b1;
  logic               enable      = 1'b0;
  logic               hold        = 1'b0;
  logic               clear_alarm = 1'b0;
  logic               modulator_on = 1'b1;
  logic signed [26:0] d_mash      = '0;
  logic               p           = 1'b0;
  logic               dither_on   = 1'b0;
  logic signed [6:0]  code        = '0;
  logic               early       = 1'b0;
  logic               load_source = 1'b0;
  logic               load_sink   = 1'b0;
  logic        [5:0]  preset      = 6'd32;
  logic               average     = 1'b0;
  logic        [5:0]  trim_source;
  logic        [5:0]  trim_sink;
  logic               dither_request;
  logic               trims_valid;
  logic               sum_quiet;
  logic               averaged;
  logic               alarm;

  always #(PERIOD / 2.0) ref_clock = !ref_clock;

  lms_trim trim (.*);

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
  // Stimulus
  // ---------------------------------------------------------------------------

  // The early bit follows a mode. SHOWN puts every edge on the side that its
  // own predicted error gives and, on an edge close enough for the common
  // mode, sets the product: agree 1 makes it +1 (early equals the dither of
  // the edge two back), agree 0 makes it -1. FORCED holds the early bit at
  // forced_early. The trim's own history registers give the predicted error
  // and that dither.
  typedef enum {SHOWN, FORCED} early_mode_t;

  localparam logic signed [26:0] OWN_SPAN = 27'sd131072;   // 1/128 cycle

  int          seed = 7;
  early_mode_t mode = SHOWN;
  bit          agree;
  bit          forced_early;

  // Inputs change on the rising edge, away from the falling edge that reads.
  task automatic cycles(input int count);
    logic signed [26:0] own;
    repeat (count) begin
      @(posedge ref_clock);
      p    = $urandom(seed) & 1;
      seed = seed + 1;
      own  = trim.own_error;
      if (mode == FORCED)
        early = forced_early;
      else if (own >= -OWN_SPAN && own <= OWN_SPAN)
        early = agree ? trim.p_earlier : !trim.p_earlier;
      else
        early = own < 0;
    end
  endtask

  task automatic load(input logic [5:0] source, input logic [5:0] sink);
    @(posedge ref_clock);
    preset = source; load_source = 1'b1;
    @(posedge ref_clock);
    load_source = 1'b0; preset = sink; load_sink = 1'b1;
    @(posedge ref_clock);
    load_sink = 1'b0;
  endtask

  task automatic restart;
    enable = 1'b0;
    cycles(2);
    enable = 1'b1;
  endtask

  // Presets loaded while the trim is disabled, so that no step races them
  task automatic fresh(input logic [5:0] source, input logic [5:0] sink);
    enable = 1'b0;
    cycles(2);
    load(source, sink);
    enable = 1'b1;
  endtask

  function automatic int trim_sum();
    return int'(trim_source) + int'(trim_sink);
  endfunction

  function automatic int trim_difference();
    return int'(trim_source) - int'(trim_sink);
  endfunction

  // Cycles until the difference of the trims moves, -1 if not within limit.
  task automatic wait_difference(input int limit, output int taken);
    int previous;
    previous = trim_difference();
    taken  = -1;
    for (int cycle = 1; cycle <= limit; cycle++) begin
      cycles(1);
      if (trim_difference() != previous) begin
        taken = cycle;
        break;
      end
    end
  endtask

  int gap;
  int before_sum;
  int before_difference;
  int moves;

  initial begin
    agree        = 1'b1;
    forced_early = 1'b0;
    cycles(3);
    reset     = 1'b0;
    dither_on = 1'b1;
    cycles(2);
    check("reset trims are 32", trim_source == 32 && trim_sink == 32,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));

    // Common mode. At D_mash = +1/2 an edge without dither is on time and
    // its previous edge is a sink sample, so half of the edges are taken.
    d_mash = CANDIDATE;
    fresh(6'd20, 6'd30);
    cycles(8);
    before_sum = trim_sum();
    cycles(2 * 8 * 10);
    check("products of +1 raise both trims, the sum about 2 a step every 8 samples",
          trim_sum() - before_sum >= 14 && trim_sum() - before_sum <= 26,
          $sformatf("sum %0d to %0d", before_sum, trim_sum()));
    agree = 1'b0;
    cycles(8);
    before_sum = trim_sum();
    cycles(2 * 8 * 6);
    check("products of -1 lower both", before_sum - trim_sum() >= 8 && before_sum - trim_sum() <= 16,
          $sformatf("sum %0d to %0d", before_sum, trim_sum()));

    // Source samples step the sum too
    d_mash = -CANDIDATE;
    agree  = 1'b1;
    cycles(8);
    before_sum = trim_sum();
    cycles(2 * 8 * 6);
    check("source samples of +1 raise both trims", trim_sum() - before_sum >= 8 && trim_sum() - before_sum <= 16,
          $sformatf("sum %0d to %0d", before_sum, trim_sum()));

    // An edge whose own predicted error is beyond 1/128 cycle is no sample
    // of the common mode, and an edge on its predicted side casts no vote.
    d_mash = CANDIDATE + 2 * OWN_SPAN;
    cycles(16);
    before_sum        = trim_sum();
    before_difference = trim_difference();
    cycles(8 * 12);
    check("own error of 1/64 cycle: no common step and no vote",
          trim_sum() == before_sum && trim_difference() == before_difference,
          $sformatf("sum %0d to %0d, difference %0d to %0d", before_sum, trim_sum(),
                    before_difference, trim_difference()));

    // Neither class: D_mash two edges back 0.35, the edge itself on time
    d_mash = NEITHER;
    cycles(4);
    before_sum = trim_sum();
    for (int cycle = 0; cycle < 8 * 12; cycle++) begin
      d_mash = cycle[1] ? NEITHER : CANDIDATE;
      cycles(1);
    end
    check("D_mash 0.35 two edges before an edge on time gives no common sample",
          trim_sum() == before_sum,
          $sformatf("sum %0d to %0d", before_sum, trim_sum()));

    // A code of 2 does not qualify, a code of 1 does
    d_mash = CANDIDATE;
    agree  = 1'b1;
    code   = 7'sd2;
    cycles(4);
    before_sum = trim_sum();
    cycles(2 * 8 * 4);
    check("code 2 gives no sample", trim_sum() == before_sum, $sformatf("sum %0d", trim_sum()));
    code = 7'sd1;
    cycles(2 * 8 * 3);
    check("code 1 qualifies", trim_sum() > before_sum, $sformatf("sum %0d to %0d", before_sum, trim_sum()));
    code = '0;

    // Difference. On the sink side every edge is due late, so an early bit
    // held at 1 votes -2 on every edge: the sink trim rises and the source
    // trim falls every 8 edges.
    d_mash       = SINK_SIDE;
    mode         = FORCED;
    forced_early = 1'b1;
    fresh(6'd40, 6'd20);
    cycles(4);
    wait_difference(20, gap);
    gap = -1;
    wait_difference(20, gap);
    check("early where due late lowers the difference every 8 samples",
          gap == 8 && trim_difference() == 16 && trim_sum() == 60,
          $sformatf("gap %0d, source %0d, sink %0d", gap, trim_source, trim_sink));

    // Late where due early raises it
    d_mash       = SOURCE_SIDE;
    forced_early = 1'b0;
    cycles(4);
    before_difference = trim_difference();
    cycles(8 * 5);
    check("late where due early raises the difference",
          trim_difference() - before_difference >= 8 && trim_difference() - before_difference <= 12
          && trim_sum() == 60,
          $sformatf("difference %0d to %0d, sum %0d", before_difference, trim_difference(), trim_sum()));

    // Hold freezes both
    hold = 1'b1;
    before_difference = trim_difference();
    cycles(8 * 4);
    check("trim hold freezes the trims", trim_difference() == before_difference,
          $sformatf("difference %0d", trim_difference()));
    hold = 1'b0;

    // Gear shift: 64 steps every 8 samples, then every 64. The vote turns
    // every 64 edges, so the trims stay off the rails.
    fresh(6'd32, 6'd32);
    for (int block = 0; block < 9; block++) begin
      d_mash       = block[0] ? SOURCE_SIDE : SINK_SIDE;
      forced_early = !block[0];
      cycles(64);
    end
    d_mash       = SINK_SIDE;
    forced_early = 1'b1;
    wait_difference(130, gap);
    gap = -1;
    wait_difference(130, gap);
    check("after 64 steps a step takes 64 samples", gap == 64, $sformatf("gap %0d samples", gap));
    check("trims not valid while the common mode has made no step", !trims_valid,
          $sformatf("steps %0d and %0d", trim.steps[0], trim.steps[1]));

    // Trims valid: both accumulators through their fast steps
    mode   = SHOWN;
    d_mash = CANDIDATE;
    fresh(6'd32, 6'd32);
    for (int block = 0; block < 24; block++) begin
      agree = block[0];
      cycles(64);
    end
    check("trims valid once both accumulators have made their fast steps", trims_valid,
          $sformatf("steps %0d and %0d", trim.steps[0], trim.steps[1]));
    mode         = FORCED;
    d_mash       = SINK_SIDE;
    forced_early = 1'b1;

    // A change of rate clears both counters. At the slow rate the difference
    // counter holds 20 samples when a preset puts the source trim within
    // three steps of its rail: the next step comes 8 samples later, not
    // after the counter has wrapped.
    wait_difference(130, gap);
    cycles(20);
    load(6'd2, trim_sink);
    check("a preset clears trims valid", !trims_valid, "");
    gap = -1;
    wait_difference(130, gap);
    check("rate change to fast: next step after 8 samples", gap >= 6 && gap <= 9,
          $sformatf("gap %0d samples", gap));
    wait_difference(20, gap);
    cycles(5);
    load(6'd32, 6'd32);
    gap = -1;
    wait_difference(130, gap);
    check("rate change to slow: next step after 64 samples", gap >= 62 && gap <= 65,
          $sformatf("gap %0d samples", gap));

    // Rails hold
    load(6'd1, 6'd62);
    cycles(8 * 4 + 4);
    check("trims clamp at 0 and 63", trim_source == 0 && trim_sink == 63,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));

    // Rail alarm after 256 decisions near a rail, at the fast rate there
    load(6'd0, 6'd63);
    cycles(8 * 250);
    check("no alarm after 250 decisions at the rails", !alarm, "");
    cycles(8 * 10);
    check("alarm after 256 decisions at the rails", alarm, "");
    clear_alarm = 1'b1;
    cycles(1);
    clear_alarm = 1'b0;
    cycles(2);
    check("start clears the alarm", !alarm, "");

    // Stepping off the rail now and then still alarms
    load(6'd0, 6'd63);
    for (int decision = 0; decision < 300; decision++) begin
      d_mash       = (decision % 4 == 3) ? SOURCE_SIDE : SINK_SIDE;
      forced_early = (decision % 4 != 3);
      cycles(8);
    end
    check("a trim stepping off the rail one decision in four still alarms",
          alarm && trim_sink >= 61 && trim_source <= 2,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));
    clear_alarm = 1'b1;
    cycles(1);
    clear_alarm = 1'b0;

    // Balanced decisions at the rail raise none
    load(6'd1, 6'd62);
    for (int decision = 0; decision < 600; decision++) begin
      d_mash       = decision[0] ? SOURCE_SIDE : SINK_SIDE;
      forced_early = !decision[0];
      cycles(8);
    end
    check("balanced decisions near the rails raise no alarm",
          !alarm && trim_source <= 3 && trim_sink >= 60,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));
    mode = SHOWN;

    // Silent alarm: the source half carries code in most cycles, and the
    // edges with abs(c) <= 1 follow sink codes alone
    d_mash    = NEITHER;
    dither_on = 1'b0;
    fresh(6'd32, 6'd32);
    for (int cycle = 0; cycle < 4050; cycle++) begin
      code = (cycle % 8 == 6) ? 7'sd3 : (cycle % 8 == 7) ? 7'sd0 : -7'sd5;
      cycles(1);
    end
    check("no silent alarm before 4096 cycles", !alarm, "");
    for (int cycle = 0; cycle < 100; cycle++) begin
      code = (cycle % 8 == 6) ? 7'sd3 : (cycle % 8 == 7) ? 7'sd0 : -7'sd5;
      cycles(1);
    end
    check("silent alarm without the dither for a half carrying code without samples", alarm,
          $sformatf("span %0d, carried %0d, heard %0d", trim.span_cycle, trim.carried_source,
                    trim.heard_source));

    // A word on which no edge comes within abs(c) <= 1 is not judged
    clear_alarm = 1'b1;
    cycles(1);
    clear_alarm = 1'b0;
    restart();
    code = -7'sd5;
    cycles(9000);
    check("no silent alarm where no edge comes within one code", !alarm, "");

    // The same with the source code following now and then
    for (int cycle = 0; cycle < 4200; cycle++) begin
      code = (cycle % 8 == 6) ? -7'sd3 : (cycle % 8 == 7) ? 7'sd0 : -7'sd5;
      cycles(1);
    end
    check("no silent alarm for a half whose codes are followed by edges within one code", !alarm, "");
    dither_on = 1'b1;

    // The same with code in 5% of cycles raises none
    clear_alarm = 1'b1;
    cycles(1);
    clear_alarm = 1'b0;
    restart();
    for (int cycle = 0; cycle < 9000; cycle++) begin
      code = (cycle % 20 == 0) ? -7'sd5 : 7'sd0;
      cycles(1);
    end
    code = '0;
    check("no silent alarm below 10% of cycles", !alarm, "");

    // Dither request follows candidate edges
    d_mash = CANDIDATE;
    cycles(3);
    check("candidate edge requests the dither", dither_request, "");
    d_mash = MIDDLE;
    cycles(4000);
    check("request held for 4096 cycles", dither_request, "");
    cycles(200);
    check("request dropped without candidates", !dither_request, "");
    d_mash = CANDIDATE;
    cycles(3);
    modulator_on = 1'b0;
    d_mash = MIDDLE;
    cycles(2);
    modulator_on = 1'b1;
    cycles(3);
    check("modulator off drops the request at once", !dither_request, "");

    // No sample of the sum for 2^16 cycles
    d_mash = NEITHER;
    code   = 7'sd3;
    restart();
    cycles(65530);
    check("sum not quiet before 2^16 cycles", !sum_quiet, $sformatf("%0d", trim.sum_quiet_cycles));
    cycles(10);
    check("sum quiet after 2^16 cycles without a sample", sum_quiet, "");
    d_mash = CANDIDATE;
    code   = '0;
    agree  = 1'b1;
    cycles(8);
    check("a sample of the sum ends the quiet", !sum_quiet, "");

    // Means: half the span at one preset, half at the next
    hold = 1'b1;
    load(6'd20, 6'd40);
    average = 1'b1;
    cycles(32768 - 3);
    load(6'd23, 6'd45);
    while (!averaged) cycles(1);
    average = 1'b0;
    cycles(1);
    check("means of 20 and 23, and of 40 and 45, rounded", trim_source == 22 && trim_sink == 43,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));
    hold = 1'b0;

    // Disabled: no steps
    enable = 1'b0;
    load(6'd30, 6'd31);
    d_mash = CANDIDATE;
    agree  = 1'b1;
    cycles(200);
    check("disabled trim holds its preset", trim_source == 30 && trim_sink == 31,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
