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
  input  logic               average,
  output logic        [5:0]  trim_source,
  output logic        [5:0]  trim_sink,
  output logic               dither_request,
  output logic               trims_valid,
  output logic               sum_quiet,
  output logic               averaged,
  output logic               alarm
);

  // d_mash carries 24 fractional bits.
  localparam logic signed [26:0] ONE_CYCLE  = 27'sd16777216;
  localparam logic signed [26:0] HALF_CYCLE = 27'sd8388608;
  localparam logic signed [26:0] SPILL      = 27'sd524288;    // one code unit
  localparam logic signed [26:0] SUM_SPAN   = 27'sd4194304;   // 1/4 cycle
  localparam logic signed [26:0] CANDIDATE  = 27'sd1048576;   // 1/16 cycle
  localparam logic signed [26:0] OWN_SPAN   = 27'sd131072;    // 1/128 cycle

  localparam int RAIL_STEPS   = 256;   // decisions near a rail a judgement
  localparam int RAIL_PUSH    = 16;    // net outward decisions that alarm
  localparam int NEAR_LOW     = 3;     // within three steps of a rail
  localparam int NEAR_HIGH    = 60;
  localparam int SILENT_SPAN  = 4096;
  localparam int CARRY_LIMIT  = 409;   // 10% of SILENT_SPAN
  localparam int DITHER_SPAN  = 4096;
  localparam int DITHER_WAIT  = 8;   // hand-over to fb and three history stages
  localparam int QUIET_SPAN   = 65536; // cycles without a sum sample
  localparam int AVERAGE_BITS = 16;    // 2^16 cycles a mean

  // ---------------------------------------------------------------------------
  // History
  // ---------------------------------------------------------------------------

  // On a falling edge the modulator already shows the edge after next, the
  // code and the early bit belong to the edge just passed, the dither of the
  // edge before it was shown two falling edges ago, and that of the edge two
  // back three.
  logic signed [26:0] d_mash_next;
  logic signed [26:0] d_mash_before;
  logic signed [26:0] d_mash_earlier;
  logic               p_next;
  logic               p_before;
  logic               p_earlier;
  logic [3:0]         dither_age;
  logic               dithered;

  assign dithered = dither_age == 4'(DITHER_WAIT);

  // ---------------------------------------------------------------------------
  // Sample classes
  // ---------------------------------------------------------------------------

  // Classes by D_mash two edges back. Near +1/2 the dither moves that code
  // between about 0 and +32, so the sink half alone carries it, and near
  // -1/2 the source half. Near 0 it moves the code from about -16 to +16 and
  // the sample sees both halves at nearly equal weights.
  logic qualifies;
  logic sample_sink;
  logic sample_source;
  logic sample_sum;
  logic sampled;
  logic candidate;
  logic signed [26:0] magnitude;

  assign qualifies     = enable && dithered && code >= -7'sd1 && code <= 7'sd1;
  assign sample_sink   = qualifies && d_mash_earlier >= HALF_CYCLE - SPILL;
  assign sample_source = qualifies && d_mash_earlier <= -HALF_CYCLE + SPILL;
  assign sample_sum    = qualifies && d_mash_earlier >= -SUM_SPAN && d_mash_earlier <= SUM_SPAN;
  assign sampled       = sample_sink || sample_source || sample_sum;

  assign magnitude = d_mash_next < 0 ? -d_mash_next : d_mash_next;
  assign candidate = magnitude >= HALF_CYCLE - CANDIDATE && magnitude <= HALF_CYCLE + CANDIDATE;

  // ---------------------------------------------------------------------------
  // Votes
  // ---------------------------------------------------------------------------

  // Common mode: the early bit against the dither two edges back, +1 when
  // they agree (both halves weak), taken only where the edge's own predicted
  // error leaves the early bit free. The charge that a gain error leaves
  // there reaches this edge through the filter's integrator. The kick of the
  // pump's charge resting on C2 before the DAC's is quadratic in the code
  // and has mostly decayed by then, while one edge back it biased the sum
  // by the mix of codes that the word gives. The dither steps the sum alone.
  //
  // Difference: the loop nulls the mean charge left by the halves through a
  // static phase offset, late when the sink half is the stronger, while the
  // integrator takes up the mean kick without one. The early bit less the
  // side that the edge's own predicted error D - 1/2 puts it on votes that
  // offset: +1 or +2 late, -1 or -2 early, 0 on the predicted side.
  logic signed [26:0] own_error;
  logic signed [2:0]  agreement;
  logic signed [2:0]  offset_vote;
  logic               close;

  assign own_error   = d_mash_next + (p_next ? ONE_CYCLE : 27'sd0) - HALF_CYCLE;
  assign close       = own_error >= -OWN_SPAN && own_error <= OWN_SPAN;
  assign agreement   = (early == p_earlier) ? 3'sd1 : -3'sd1;
  assign offset_vote = (early ? -3'sd1 : 3'sd1)
                     - ((own_error > 0) ? 3'sd1 : (own_error < 0) ? -3'sd1 : 3'sd0);

  // ---------------------------------------------------------------------------
  // Accumulators
  // ---------------------------------------------------------------------------

  // Index 0 common mode, 1 difference. A step is a one-cycle pulse of +1,
  // -1 or 0: +1 raises both trims, or lowers the sink trim and raises the
  // source trim.
  localparam int FAST_SAMPLES = 8;
  localparam int SLOW_SAMPLES = 64;
  localparam int FAST_STEPS   = 64;

  logic              frozen;
  logic        [1:0] taken;
  logic signed [2:0] vote       [2];
  logic signed [8:0] total      [2];
  logic signed [8:0] total_next [2];
  logic        [6:0] samples    [2];
  logic        [6:0] steps      [2];
  logic        [1:0] due;
  logic signed [1:0] step       [2];
  logic        [1:0] decided;
  logic              near_source;
  logic              near_sink;
  logic              near;
  logic        [1:0] fast;
  logic        [1:0] fast_last;
  logic              rate_change;

  // A trim near a rail steps at the fast rate, so that one which cannot
  // converge reaches the alarm's count in milliseconds, not tens of them.
  assign near_source = trim_source <= 6'(NEAR_LOW) || trim_source >= 6'(NEAR_HIGH);
  assign near_sink   = trim_sink <= 6'(NEAR_LOW) || trim_sink >= 6'(NEAR_HIGH);
  assign near        = near_source || near_sink;

  assign frozen  = hold || !enable;
  assign taken   = {qualifies, sampled && close};
  assign vote[0] = agreement;
  assign vote[1] = offset_vote;

  // A step falls due at its sample bound or beyond it, and a change of rate
  // clears both counters, so that neither runs on past a bound just lowered.
  always_comb begin
    for (int index = 0; index < 2; index++) begin
      total_next[index] = total[index] + 9'(vote[index]);
      fast[index]       = steps[index] < 7'(FAST_STEPS) || near;
      due[index]        = samples[index] >= (fast[index] ? 7'(FAST_SAMPLES - 1) : 7'(SLOW_SAMPLES - 1));
    end
  end

  assign rate_change = fast != fast_last;

  always_ff @(negedge ref_clock or posedge reset) begin
    if (reset) begin
      for (int index = 0; index < 2; index++) begin
        total[index]   <= '0;
        samples[index] <= '0;
        steps[index]   <= '0;
        step[index]    <= '0;
      end
      decided   <= '0;
      fast_last <= '1;
    end else begin
      decided   <= '0;
      fast_last <= fast;
      for (int index = 0; index < 2; index++) begin
        step[index] <= '0;
        if (!enable) begin
          total[index]   <= '0;
          samples[index] <= '0;
          steps[index]   <= '0;
        end else if (rate_change) begin
          total[index]   <= '0;
          samples[index] <= '0;
        end else if (taken[index] && !hold) begin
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

  logic signed [1:0] step_common;
  logic signed [1:0] step_difference;
  logic signed [2:0] move_source;
  logic signed [2:0] move_sink;
  logic              stepped_source;
  logic              stepped_sink;
  logic signed [7:0] next_source;
  logic signed [7:0] next_sink;

  assign step_common     = step[0];
  assign step_difference = step[1];
  assign move_source     = 3'(step_common) + 3'(step_difference);
  assign move_sink       = 3'(step_common) - 3'(step_difference);
  assign stepped_source  = move_source != 0;
  assign stepped_sink    = move_sink != 0;
  assign next_source     = $signed({2'b00, trim_source}) + 8'(move_source);
  assign next_sink       = $signed({2'b00, trim_sink}) + 8'(move_sink);

  // ---------------------------------------------------------------------------
  // Means for a hold
  // ---------------------------------------------------------------------------
  // The trims wander by a few steps over milliseconds, so a trim to be held
  // is the mean of the last 2^16 cycles, rounded, not the last value.

  logic [AVERAGE_BITS-1:0]   average_cycle;
  logic [AVERAGE_BITS+5:0]   source_total;
  logic [AVERAGE_BITS+5:0]   sink_total;
  logic [AVERAGE_BITS+5:0]   source_total_next;
  logic [AVERAGE_BITS+5:0]   sink_total_next;
  logic [AVERAGE_BITS+5:0]   source_rounded;
  logic [AVERAGE_BITS+5:0]   sink_rounded;
  logic                      average_end;

  assign source_total_next = source_total + (AVERAGE_BITS + 6)'(trim_source);
  assign sink_total_next   = sink_total + (AVERAGE_BITS + 6)'(trim_sink);
  assign source_rounded    = source_total_next + (AVERAGE_BITS + 6)'(1 << (AVERAGE_BITS - 1));
  assign sink_rounded      = sink_total_next + (AVERAGE_BITS + 6)'(1 << (AVERAGE_BITS - 1));
  assign average_end       = average && average_cycle == '1;

  always_ff @(negedge ref_clock or posedge reset) begin
    if (reset) begin
      average_cycle <= '0;
      source_total  <= '0;
      sink_total    <= '0;
      averaged      <= 1'b0;
    end else begin
      averaged <= average_end;
      if (!average || average_end) begin
        average_cycle <= '0;
        source_total  <= '0;
        sink_total    <= '0;
      end else begin
        average_cycle <= average_cycle + 1'b1;
        source_total  <= source_total_next;
        sink_total    <= sink_total_next;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Alarm bookkeeping
  // ---------------------------------------------------------------------------

  logic [8:0]  rail_source;
  logic [8:0]  rail_sink;
  logic signed [9:0] push_source;
  logic signed [9:0] push_sink;
  logic        judged_source;
  logic        judged_sink;
  logic        decided_any;
  logic signed [1:0] toward_source;
  logic signed [1:0] toward_sink;

  // A decision of either accumulator taken near a rail: +1 when the half's
  // net move goes towards that rail, -1 away from it, 0 for none.
  assign decided_any    = decided != 2'b00;
  assign toward_source  = toward(trim_source, move_source);
  assign toward_sink    = toward(trim_sink, move_sink);
  assign judged_source  = rail_source == 9'(RAIL_STEPS - 1);
  assign judged_sink    = rail_sink == 9'(RAIL_STEPS - 1);

  function automatic logic signed [1:0] toward(logic [5:0] trim, logic signed [2:0] move);
    logic signed [1:0] direction;
    direction = (move > 0) ? 2'sd1 : (move < 0) ? -2'sd1 : 2'sd0;
    return (trim <= 6'(NEAR_LOW)) ? -direction : direction;
  endfunction

  logic [11:0] span_cycle;
  logic [11:0] carried_source;
  logic [11:0] carried_sink;
  logic        heard_source;
  logic        heard_sink;
  logic        heard_any;
  logic        code_source;
  logic        code_sink;
  logic        open_edge;
  logic        code_valid;
  logic [11:0] quiet_cycles;
  logic [15:0] sum_quiet_cycles;

  // Any edge with abs(c) <= 1, dithered or not, after a code of the half
  assign open_edge = code_valid && code >= -7'sd1 && code <= 7'sd1;
  assign sum_quiet = sum_quiet_cycles == 16'(QUIET_SPAN - 1);

  always_ff @(negedge ref_clock or posedge reset) begin
    if (reset) begin
      d_mash_next    <= '0;
      d_mash_before  <= '0;
      d_mash_earlier <= '0;
      p_next         <= 1'b0;
      p_before       <= 1'b0;
      p_earlier      <= 1'b0;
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
      heard_any      <= 1'b0;
      code_source    <= 1'b0;
      code_sink      <= 1'b0;
      code_valid     <= 1'b0;
      quiet_cycles   <= 12'(DITHER_SPAN - 1);
      sum_quiet_cycles <= '0;
      dither_request <= 1'b0;
      trims_valid    <= 1'b0;
      alarm          <= 1'b0;
    end else begin
      d_mash_next    <= d_mash;
      d_mash_before  <= d_mash_next;
      d_mash_earlier <= d_mash_before;
      p_next         <= p;
      p_before       <= p_next;
      p_earlier      <= p_before;
      dither_age     <= !dither_on ? '0 : dithered ? dither_age : dither_age + 4'd1;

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

      // Trims valid once both accumulators have made their fast steps since
      // the last start or preset
      if (clear_alarm || load_source || load_sink)
        trims_valid <= 1'b0;
      else if (enable && steps[0] == 7'(FAST_STEPS) && steps[1] == 7'(FAST_STEPS))
        trims_valid <= 1'b1;

      // Cycles since the last sample of the sum
      if (frozen || taken[0])
        sum_quiet_cycles <= '0;
      else if (!sum_quiet)
        sum_quiet_cycles <= sum_quiet_cycles + 16'd1;

      // Steps, clamped at the rails, and the means at the end of a span
      if (load_source)
        trim_source <= preset;
      else if (average_end)
        trim_source <= source_rounded[AVERAGE_BITS +: 6];
      else if (!frozen && stepped_source)
        trim_source <= (next_source < 0) ? 6'd0 : (next_source > 8'sd63) ? 6'd63 : next_source[5:0];

      if (load_sink)
        trim_sink <= preset;
      else if (average_end)
        trim_sink <= sink_rounded[AVERAGE_BITS +: 6];
      else if (!frozen && stepped_sink)
        trim_sink <= (next_sink < 0) ? 6'd0 : (next_sink > 8'sd63) ? 6'd63 : next_sink[5:0];

      // Trim held at a rail. Noise steps a trim at a rail off it now and
      // then, so every 256 decisions taken near a rail are judged together:
      // a net push towards the rail in an eighth of them raises the alarm.
      // A preset restarts its half's judgement.
      if (load_source) begin
        rail_source <= '0;
        push_source <= '0;
      end else if (!frozen && near_source && decided_any) begin
        rail_source <= judged_source ? '0 : rail_source + 9'd1;
        push_source <= judged_source ? '0 : push_source + 10'(toward_source);
        if (judged_source && push_source + 10'(toward_source) >= $signed(10'(RAIL_PUSH)))
          alarm <= 1'b1;
      end
      if (load_sink) begin
        rail_sink <= '0;
        push_sink <= '0;
      end else if (!frozen && near_sink && decided_any) begin
        rail_sink <= judged_sink ? '0 : rail_sink + 9'd1;
        push_sink <= judged_sink ? '0 : push_sink + 10'(toward_sink);
        if (judged_sink && push_sink + 10'(toward_sink) >= $signed(10'(RAIL_PUSH)))
          alarm <= 1'b1;
      end

      // Half carrying code without samples. A half is heard when an edge
      // with abs(c) <= 1 follows one of its codes, whether the dither runs
      // or not. A span without any such edge is not judged, because the word
      // then gives no sample to either half (near an integer N, or at a
      // short odd-denominator fraction before the trims move away to trim).
      code_valid  <= enable;
      code_source <= enable && code < 0;
      code_sink   <= enable && code > 0;
      if (frozen) begin
        span_cycle     <= '0;
        carried_source <= '0;
        carried_sink   <= '0;
        heard_source   <= 1'b0;
        heard_sink     <= 1'b0;
        heard_any      <= 1'b0;
      end else begin
        span_cycle     <= span_cycle + 12'd1;
        carried_source <= carried_source + 12'(code < 0);
        carried_sink   <= carried_sink + 12'(code > 0);
        heard_source   <= heard_source || (open_edge && code_source);
        heard_sink     <= heard_sink || (open_edge && code_sink);
        heard_any      <= heard_any || open_edge;
        if (span_cycle == 12'(SILENT_SPAN - 1)) begin
          if (heard_any && ((carried_source > 12'(CARRY_LIMIT) && !heard_source)
                            || (carried_sink > 12'(CARRY_LIMIT) && !heard_sink)))
            alarm <= 1'b1;
          carried_source <= '0;
          carried_sink   <= '0;
          heard_source   <= 1'b0;
          heard_sink     <= 1'b0;
          heard_any      <= 1'b0;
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
