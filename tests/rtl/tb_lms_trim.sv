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
  logic        [5:0]  trim_source;
  logic        [5:0]  trim_sink;
  logic               dither_request;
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

  // agree 1 makes every product +1 (early equals the dither two edges back),
  // agree 0 makes every product -1.
  int  seed = 7;
  int  forced = -1;   // 0 or 1 holds the early bit
  bit  agree;
  logic [1:0] p_line;

  // Inputs change on the rising edge, away from the falling edge that reads.
  task automatic cycles(input int count);
    repeat (count) begin
      @(posedge ref_clock);
      p_line = {p_line[0], p};
      p      = $urandom(seed) & 1;
      seed   = seed + 1;
      early  = (forced >= 0) ? forced[0] : agree ? p_line[1] : !p_line[1];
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

  int gap;

  // Cycles until either trim moves, -1 if none within limit.
  task automatic wait_move(input int limit, output int taken);
    logic [5:0] source;
    logic [5:0] sink;
    source = trim_source;
    sink   = trim_sink;
    taken  = -1;
    for (int cycle = 1; cycle <= limit; cycle++) begin
      cycles(1);
      if (trim_source != source || trim_sink != sink) begin
        taken = cycle;
        break;
      end
    end
  endtask

  logic [5:0] before_source;
  logic [5:0] before_sink;

  initial begin
    p_line = '0;
    agree  = 1'b1;
    cycles(3);
    reset     = 1'b0;
    dither_on = 1'b1;
    cycles(2);
    check("reset trims are 32", trim_source == 32 && trim_sink == 32,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));

    // Sink side, products +1: the sink trim rises every 8 samples
    load(6'd20, 6'd10);
    d_mash = SINK_SIDE;
    restart();
    wait_move(40, gap);
    gap = -1;
    wait_move(40, gap);
    check("sink trim steps up every 8 samples", gap == 8 && trim_sink == 12 && trim_source == 20,
          $sformatf("gap %0d, source %0d, sink %0d", gap, trim_source, trim_sink));
    cycles(8 * 10);
    check("ten more steps after 80 samples", trim_sink == 22 && trim_source == 20,
          $sformatf("sink %0d", trim_sink));

    // Products -1 lower it
    agree = 1'b0;
    cycles(8 * 5 + 4);
    check("products of -1 step the sink trim down", trim_sink >= 17 && trim_sink <= 18,
          $sformatf("sink %0d", trim_sink));

    // Source side moves the source trim alone
    agree  = 1'b1;
    d_mash = SOURCE_SIDE;
    before_sink = trim_sink;
    cycles(8 * 4 + 4);
    check("source side moves the source trim alone",
          trim_source >= 23 && trim_source <= 24 && trim_sink == before_sink,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));

    // Middle moves both together
    d_mash = MIDDLE;
    agree  = 1'b0;
    before_source = trim_source;
    before_sink   = trim_sink;
    cycles(8 * 3 + 4);
    check("middle steps both trims together",
          before_source - trim_source == before_sink - trim_sink
          && before_source - trim_source >= 2 && before_source - trim_source <= 4,
          $sformatf("source %0d to %0d, sink %0d to %0d", before_source, trim_source,
                    before_sink, trim_sink));

    // Neither class: no step
    d_mash = NEITHER;
    cycles(4);
    before_source = trim_source;
    before_sink   = trim_sink;
    cycles(8 * 4);
    check("D_mash 0.35 gives no sample", trim_source == before_source && trim_sink == before_sink,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));

    // A code of 2 does not qualify, a code of 1 does
    d_mash = SINK_SIDE;
    code   = 7'sd2;
    cycles(8 * 4);
    check("code 2 gives no sample", trim_sink == before_sink, $sformatf("sink %0d", trim_sink));
    code = 7'sd1;
    cycles(8 * 2 + 2);
    check("code 1 qualifies", trim_sink != before_sink, $sformatf("sink %0d", trim_sink));
    code = '0;

    // Hold freezes both
    hold = 1'b1;
    before_sink = trim_sink;
    cycles(8 * 4);
    check("trim hold freezes the trims", trim_sink == before_sink, $sformatf("sink %0d", trim_sink));
    hold = 1'b0;

    // Gear shift: 64 steps every 8 samples, then every 64
    restart();
    load(6'd32, 6'd63);
    cycles(8 * 64 + 16);
    check("64 fast steps take the sink trim from 63 to 0", trim_sink == 0,
          $sformatf("sink %0d", trim_sink));
    load(6'd32, 6'd40);
    wait_move(130, gap);
    gap = -1;
    wait_move(130, gap);
    check("after 64 steps a step takes 64 samples", gap == 64, $sformatf("gap %0d samples", gap));

    // One-sided early bit steps the difference: sink up, source down
    load(6'd32, 6'd32);
    d_mash = SINK_SIDE;
    // A block of 64 samples may straddle the change, so one block is let pass
    // first, and 264 samples then hold four or five whole blocks.
    forced = 1;
    cycles(64);
    before_source = trim_source;
    cycles(64 * 4 + 8);
    check("early on every sample lowers the source trim every 64 samples",
          before_source - trim_source >= 4 && before_source - trim_source <= 5,
          $sformatf("source %0d to %0d", before_source, trim_source));
    forced = 0;
    cycles(64);
    before_source = trim_source;
    cycles(64 * 3 + 8);
    check("late on every sample raises it",
          trim_source - before_source >= 3 && trim_source - before_source <= 4,
          $sformatf("source %0d to %0d", before_source, trim_source));
    forced = -1;

    // Upper rail holds
    agree = 1'b1;
    load(6'd32, 6'd62);
    cycles(64 * 3 + 4);
    check("sink trim clamps at 63", trim_sink == 63, $sformatf("sink %0d", trim_sink));
    agree = 1'b0;

    // Rail alarm after 256 decisions near a rail, at the fast rate there
    load(6'd32, 6'd0);
    cycles(8 * 250);
    check("no alarm after 250 decisions at the rail", !alarm, "");
    cycles(8 * 10);
    check("alarm after 256 decisions at the rail", alarm, "");
    clear_alarm = 1'b1;
    cycles(1);
    clear_alarm = 1'b0;
    cycles(2);
    check("start clears the alarm", !alarm, "");

    // Stepping off the rail now and then still alarms
    load(6'd32, 6'd0);
    for (int decision = 0; decision < 300; decision++) begin
      agree = (decision % 4) == 3;
      cycles(8);
    end
    check("a trim stepping off the rail one decision in four still alarms",
          alarm && trim_sink <= 2, $sformatf("sink %0d", trim_sink));
    clear_alarm = 1'b1;
    cycles(1);
    clear_alarm = 1'b0;

    // Balanced decisions at the rail raise none
    load(6'd32, 6'd1);
    for (int decision = 0; decision < 600; decision++) begin
      agree = decision % 2;
      cycles(8);
    end
    check("balanced decisions near the rail raise no alarm", !alarm && trim_sink <= 3,
          $sformatf("sink %0d", trim_sink));
    agree = 1'b0;

    // Silent alarm: the source half carries code in every cycle, no sample
    restart();
    load(6'd32, 6'd32);
    d_mash = NEITHER;
    code   = -7'sd5;
    cycles(4050);
    check("no silent alarm before 4096 cycles", !alarm, "");
    cycles(100);
    check("silent alarm for a half carrying code without samples", alarm, "");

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

    // Disabled: no steps
    enable = 1'b0;
    load(6'd30, 6'd31);
    d_mash = SINK_SIDE;
    agree  = 1'b1;
    cycles(200);
    check("disabled trim holds its preset", trim_source == 30 && trim_sink == 31,
          $sformatf("source %0d, sink %0d", trim_source, trim_sink));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
