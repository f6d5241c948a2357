// -----------------------------------------------------------------------------
// lms_trim.sv    sign-sign LMS trim of the DAC halves
// -----------------------------------------------------------------------------

module lms_trim (
  input  logic               ref_clock,
  input  logic               reset,
  input  logic               enable,
  input  logic               hold,
  input  logic               clear_alarm,
  input  logic               modulator_on,
  input  logic signed [26:0] d_mash,
  input  logic               p,
  input  logic               dither_on,
  input  logic signed [6:0]  code,
  input  logic               early,
  input  logic               load_source,
  input  logic               load_sink,
  input  logic        [5:0]  preset,
  output logic        [5:0]  trim_source,
  output logic        [5:0]  trim_sink,
  output logic               dither_request,
  output logic               alarm
);

  // d_mash carries 24 fractional bits.
  localparam logic signed [26:0] HALF_CYCLE = 27'sd8388608;
  localparam logic signed [26:0] SPILL      = 27'sd524288;    // one code unit
  localparam logic signed [26:0] SUM_SPAN   = 27'sd4194304;   // 1/4 cycle
  localparam logic signed [26:0] CANDIDATE  = 27'sd1048576;   // 1/16 cycle

  localparam int BALANCE_SPAN = 64;
  localparam int BALANCE_SIDE = 60;    // early or late in this many is one-sided
  localparam int RAIL_STEPS   = 256;   // decisions near a rail a judgement
  localparam int RAIL_PUSH    = 16;    // net outward decisions that alarm
  localparam int NEAR_LOW     = 3;     // within three steps of a rail
  localparam int NEAR_HIGH    = 60;
  localparam int SILENT_SPAN  = 4096;
  localparam int CARRY_LIMIT  = 409;   // 10% of SILENT_SPAN
  localparam int DITHER_SPAN  = 4096;
  localparam int DITHER_WAIT  = 7;   // hand-over to fb and two history stages

  // ---------------------------------------------------------------------------
  // History
  // ---------------------------------------------------------------------------

  // On a falling edge the modulator already shows the edge after next, the
  // code and the early bit belong to the edge just passed, and the dither
  // that edge follows was shown two falling edges ago.
  logic signed [26:0] d_mash_next;
  logic signed [26:0] d_mash_before;
  logic               p_next;
  logic               p_before;
  logic [2:0]         dither_age;
  logic               dithered;

  assign dithered = dither_age == 3'(DITHER_WAIT);

  // ---------------------------------------------------------------------------
  // Sample classes
  // ---------------------------------------------------------------------------

  // Near D_mash = +1/2 the dither moves the previous code between about 0
  // and +32, so the sink half alone carries it, and near -1/2 the source
  // half. Near 0 it moves the code from about -16 to +16 and the sample sees
  // both halves, so it steps both trims.
  logic qualifies;
  logic sample_sink;
  logic sample_source;
  logic sample_sum;
  logic product;
  logic candidate;
  logic signed [26:0] magnitude;

  assign qualifies     = enable && dithered && code >= -7'sd1 && code <= 7'sd1;
  assign sample_sink   = qualifies && d_mash_before >= HALF_CYCLE - SPILL;
  assign sample_source = qualifies && d_mash_before <= -HALF_CYCLE + SPILL;
  assign sample_sum    = qualifies && d_mash_before >= -SUM_SPAN && d_mash_before <= SUM_SPAN;
  assign product       = early == p_before;   // 1 for +1, 0 for -1

  assign magnitude = d_mash_next < 0 ? -d_mash_next : d_mash_next;
  assign candidate = magnitude >= HALF_CYCLE - CANDIDATE && magnitude <= HALF_CYCLE + CANDIDATE;

  // ---------------------------------------------------------------------------
  // Accumulators
  // ---------------------------------------------------------------------------

  // Index 0 source, 1 sink, 2 both. A step is a one-cycle pulse of +1
  // (raise the trim), -1 or 0.
  localparam int FAST_SAMPLES = 8;
  localparam int SLOW_SAMPLES = 64;
  localparam int FAST_STEPS   = 64;

  logic              frozen;
  logic        [2:0] sampled;
  logic signed [7:0] total      [3];
  logic signed [7:0] total_next [3];
  logic        [6:0] samples    [3];
  logic        [6:0] steps      [3];
  logic        [2:0] due;
  logic signed [1:0] step       [3];
  logic signed [1:0] step_source;
  logic signed [1:0] step_sink;
  logic signed [1:0] step_sum;
  logic        [2:0] decided;
  logic              near_source;
  logic              near_sink;
  logic        [2:0] near;

  // A trim near a rail steps at the fast rate, so that one which cannot
  // converge reaches the alarm's count in milliseconds, not tens of them.
  assign near_source = trim_source <= 6'(NEAR_LOW) || trim_source >= 6'(NEAR_HIGH);
  assign near_sink   = trim_sink <= 6'(NEAR_LOW) || trim_sink >= 6'(NEAR_HIGH);
  assign near        = {near_source || near_sink, near_sink, near_source};

  assign frozen      = hold || !enable;
  assign sampled     = {sample_sum, sample_sink, sample_source};
  assign step_source = step[0];
  assign step_sink   = step[1];
  assign step_sum    = step[2];

  always_comb begin
    for (int index = 0; index < 3; index++) begin
      total_next[index] = total[index] + (product ? 8'sd1 : -8'sd1);
      due[index]        = samples[index] == ((steps[index] < 7'(FAST_STEPS) || near[index])
                                             ? 7'(FAST_SAMPLES - 1) : 7'(SLOW_SAMPLES - 1));
    end
  end

  always_ff @(negedge ref_clock or posedge reset) begin
    if (reset) begin
      for (int index = 0; index < 3; index++) begin
        total[index]   <= '0;
        samples[index] <= '0;
        steps[index]   <= '0;
        step[index]    <= '0;
      end
      decided <= '0;
    end else begin
      decided <= '0;
      for (int index = 0; index < 3; index++) begin
        step[index] <= '0;
        if (!enable) begin
          total[index]   <= '0;
          samples[index] <= '0;
          steps[index]   <= '0;
        end else if (sampled[index] && !hold) begin
          if (due[index]) begin
            decided[index] <= 1'b1;
            step[index]    <= (total_next[index] > 0) ? 2'sd1
                            : (total_next[index] < 0) ? -2'sd1 : 2'sd0;
            total[index]   <= '0;
            samples[index] <= '0;
            steps[index]   <= (steps[index] == 7'(FAST_STEPS)) ? steps[index] : steps[index] + 7'd1;
          end else begin
            total[index]   <= total_next[index];
            samples[index] <= samples[index] + 7'd1;
          end
        end
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Trims
  // ---------------------------------------------------------------------------

  // A one-sided early bit carries no gain information. It means a static
  // phase offset at the sampled edges, which the difference of the halves
  // sets, so the difference is stepped: sink up and source down when the
  // sampled edges are early.
  logic        [5:0] balance_samples;
  logic        [6:0] balance_early;
  logic        [6:0] balance_total;
  logic signed [1:0] shift;

  assign balance_total = balance_early + 7'(early);

  always_ff @(negedge ref_clock or posedge reset) begin
    if (reset) begin
      balance_samples <= '0;
      balance_early   <= '0;
      shift           <= '0;
    end else begin
      shift <= '0;
      if (!enable) begin
        balance_samples <= '0;
        balance_early   <= '0;
      end else if (sampled != 3'b000 && !hold) begin
        if (balance_samples == 6'(BALANCE_SPAN - 1)) begin
          shift <= (balance_total >= 7'(BALANCE_SIDE)) ? 2'sd1
                 : (balance_total <= 7'(BALANCE_SPAN - BALANCE_SIDE)) ? -2'sd1 : 2'sd0;
          balance_samples <= '0;
          balance_early   <= '0;
        end else begin
          balance_samples <= balance_samples + 6'd1;
          balance_early   <= balance_total;
        end
      end
    end
  end

  logic signed [2:0] move_source;
  logic signed [2:0] move_sink;
  logic              stepped_source;
  logic              stepped_sink;
  logic signed [7:0] next_source;
  logic signed [7:0] next_sink;

  assign move_source    = 3'(step_source) + 3'(step_sum) - 3'(shift);
  assign move_sink      = 3'(step_sink) + 3'(step_sum) + 3'(shift);
  assign stepped_source = move_source != 0;
  assign stepped_sink   = move_sink != 0;
  assign next_source    = $signed({2'b00, trim_source}) + 8'(move_source);
  assign next_sink      = $signed({2'b00, trim_sink}) + 8'(move_sink);

  // ---------------------------------------------------------------------------
  // Alarm bookkeeping
  // ---------------------------------------------------------------------------

  logic [8:0]  rail_source;
  logic [8:0]  rail_sink;
  logic signed [9:0] push_source;
  logic signed [9:0] push_sink;
  logic        judged_source;
  logic        judged_sink;
  logic        decided_source;
  logic        decided_sink;
  logic signed [1:0] toward_source;
  logic signed [1:0] toward_sink;

  // A decision of the half's own class, or else of the middle class, taken
  // near a rail: +1 when it pushes towards that rail, -1 away from it.
  assign decided_source = decided[0] || decided[2];
  assign decided_sink   = decided[1] || decided[2];
  assign toward_source  = toward(trim_source, decided[0] ? step_source : step_sum);
  assign toward_sink    = toward(trim_sink, decided[1] ? step_sink : step_sum);
  assign judged_source  = rail_source == 9'(RAIL_STEPS - 1);
  assign judged_sink    = rail_sink == 9'(RAIL_STEPS - 1);

  function automatic logic signed [1:0] toward(logic [5:0] trim, logic signed [1:0] move);
    return (trim <= 6'(NEAR_LOW)) ? -move : move;
  endfunction

  logic [11:0] span_cycle;
  logic [11:0] carried_source;
  logic [11:0] carried_sink;
  logic        heard_source;
  logic        heard_sink;
  logic [11:0] quiet_cycles;

  always_ff @(negedge ref_clock or posedge reset) begin
    if (reset) begin
      d_mash_next    <= '0;
      d_mash_before  <= '0;
      p_next         <= 1'b0;
      p_before       <= 1'b0;
      dither_age     <= '0;
      trim_source    <= 6'd32;
      trim_sink      <= 6'd32;
      rail_source    <= '0;
      rail_sink      <= '0;
      push_source    <= '0;
      push_sink      <= '0;
      span_cycle     <= '0;
      carried_source <= '0;
      carried_sink   <= '0;
      heard_source   <= 1'b0;
      heard_sink     <= 1'b0;
      quiet_cycles   <= 12'(DITHER_SPAN - 1);
      dither_request <= 1'b0;
      alarm          <= 1'b0;
    end else begin
      d_mash_next   <= d_mash;
      d_mash_before <= d_mash_next;
      p_next        <= p;
      p_before      <= p_next;
      dither_age    <= !dither_on ? '0 : dithered ? dither_age : dither_age + 3'd1;

      // Dither only where some edge can qualify. The modulator restarts
      // from zero after it has been off, so earlier candidates no longer count.
      if (!modulator_on) begin
        quiet_cycles   <= 12'(DITHER_SPAN - 1);
        dither_request <= 1'b0;
      end else if (candidate) begin
        quiet_cycles   <= '0;
        dither_request <= 1'b1;
      end else if (quiet_cycles == 12'(DITHER_SPAN - 1)) begin
        dither_request <= 1'b0;
      end else begin
        quiet_cycles <= quiet_cycles + 12'd1;
      end

      // Steps, clamped at the rails
      if (load_source)
        trim_source <= preset;
      else if (!frozen && stepped_source)
        trim_source <= (next_source < 0) ? 6'd0 : (next_source > 8'sd63) ? 6'd63 : next_source[5:0];

      if (load_sink)
        trim_sink <= preset;
      else if (!frozen && stepped_sink)
        trim_sink <= (next_sink < 0) ? 6'd0 : (next_sink > 8'sd63) ? 6'd63 : next_sink[5:0];

      // Trim held at a rail. Noise steps a trim at a rail off it now and
      // then, so every 256 decisions taken near a rail are judged together:
      // a net push towards the rail in an eighth of them raises the alarm.
      // A preset restarts its half's judgement.
      if (load_source) begin
        rail_source <= '0;
        push_source <= '0;
      end else if (!frozen && near_source && decided_source) begin
        rail_source <= judged_source ? '0 : rail_source + 9'd1;
        push_source <= judged_source ? '0 : push_source + 10'(toward_source);
        if (judged_source && push_source + 10'(toward_source) >= $signed(10'(RAIL_PUSH)))
          alarm <= 1'b1;
      end
      if (load_sink) begin
        rail_sink <= '0;
        push_sink <= '0;
      end else if (!frozen && near_sink && decided_sink) begin
        rail_sink <= judged_sink ? '0 : rail_sink + 9'd1;
        push_sink <= judged_sink ? '0 : push_sink + 10'(toward_sink);
        if (judged_sink && push_sink + 10'(toward_sink) >= $signed(10'(RAIL_PUSH)))
          alarm <= 1'b1;
      end

      // Half carrying code without samples
      if (!enable) begin
        span_cycle     <= '0;
        carried_source <= '0;
        carried_sink   <= '0;
        heard_source   <= 1'b0;
        heard_sink     <= 1'b0;
      end else if (!hold && dithered) begin
        span_cycle     <= span_cycle + 12'd1;
        carried_source <= carried_source + 12'(code < 0);
        carried_sink   <= carried_sink + 12'(code > 0);
        heard_source   <= heard_source || sample_source || sample_sum;
        heard_sink     <= heard_sink || sample_sink || sample_sum;
        if (span_cycle == 12'(SILENT_SPAN - 1)) begin
          if ((carried_source > 12'(CARRY_LIMIT) && !heard_source)
              || (carried_sink > 12'(CARRY_LIMIT) && !heard_sink))
            alarm <= 1'b1;
          carried_source <= '0;
          carried_sink   <= '0;
          heard_source   <= 1'b0;
          heard_sink     <= 1'b0;
        end
      end

      if (clear_alarm) begin
        alarm       <= 1'b0;
        rail_source <= '0;
        rail_sink   <= '0;
        push_source <= '0;
        push_sink   <= '0;
      end
    end
  end

endmodule
