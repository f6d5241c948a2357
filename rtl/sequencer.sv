// -----------------------------------------------------------------------------
// sequencer.sv    start-up, band search, lock waits and time-outs
// -----------------------------------------------------------------------------

module sequencer (
  input  logic        ref_clock,
  input  logic        reset,
  input  logic [1:0]  mode,
  input  logic        start,
  input  logic        start_rise,
  input  logic        restart,
  input  logic        band_override,
  input  logic [3:0]  band_manual,
  input  logic        lock,
  input  logic        loss,
  input  logic        band_done,
  input  logic [7:0]  band_count,
  input  logic        trims_valid,
  input  logic        sum_quiet,
  input  logic        averaged,
  output logic [2:0]  state,
  output logic        en,
  output logic        hold,
  output logic [3:0]  band,
  output logic        modulator_en,
  output logic        round_n,
  output logic        dac_enable,
  output logic        lms_enable,
  output logic        detect_run,
  output logic [1:0]  detect_mode,
  output logic        band_measure,
  output logic        band_long,
  output logic        nearby,
  output logic        average,
  output logic        trims_kept,
  output logic        locked,
  output logic        loss_flag,
  output logic        timeout_flag
);

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] BIAS     = 3'd1;
  localparam logic [2:0] BAND     = 3'd2;
  localparam logic [2:0] INTEGER  = 3'd3;
  localparam logic [2:0] FRACTION = 3'd4;
  localparam logic [2:0] CANCEL   = 3'd5;
  localparam logic [2:0] STOPPED  = 3'd7;

  localparam int BIAS_CYCLES    = 40;
  localparam int TIMEOUT_CYCLES = 320;   // 8 us
  localparam int TIMEOUTS       = 3;

  // ---------------------------------------------------------------------------
  // Mode decode
  // ---------------------------------------------------------------------------

  logic [2:0] running_state;
  logic [2:0] restart_state;

  always_comb begin
    case (mode)
      2'd1:    running_state = FRACTION;
      2'd2:    running_state = CANCEL;
      default: running_state = INTEGER;
    endcase
  end

  // With the band override set, band search is skipped on every entry.
  assign restart_state = band_override ? running_state : BAND;

  // ---------------------------------------------------------------------------
  // State register
  // ---------------------------------------------------------------------------

  logic [8:0] cycles;
  logic [1:0] timeouts;
  logic [2:0] band_step;
  logic [3:0] band_trial;
  logic [3:0] band_found;
  logic [7:0] best_error;
  logic [3:0] best_band;
  logic       entered;
  logic       waiting;

  logic [3:0] step_bit;
  logic       measuring;
  logic [7:0] target;
  logic [7:0] difference;
  logic       slow;

  // Counts are compared with the window length, the fb edges of a tuned band.
  assign target     = band_long ? 8'd64 : 8'd32;
  assign slow       = band_count < target;
  assign difference = slow ? target - band_count : band_count - target;
  assign waiting    = !locked && (state == INTEGER || state == FRACTION || state == CANCEL);

  always_ff @(posedge ref_clock or posedge reset) begin
    if (reset) begin
      state        <= IDLE;
      cycles       <= '0;
      timeouts     <= '0;
      band_step    <= '0;
      band_trial   <= 4'd8;
      band_found   <= 4'd0;
      best_error   <= '0;
      best_band    <= '0;
      entered      <= 1'b0;
      band_measure <= 1'b0;
      locked       <= 1'b0;
      loss_flag    <= 1'b0;
      timeout_flag <= 1'b0;
    end else begin
      band_measure <= 1'b0;
      entered      <= 1'b0;

      if (start_rise) begin
        loss_flag    <= 1'b0;
        timeout_flag <= 1'b0;
      end

      // Start, stop and restarts
      if (!start) begin
        state  <= IDLE;
        locked <= 1'b0;
      end else if (start_rise || (state == IDLE)) begin
        state    <= BIAS;
        cycles   <= '0;
        timeouts <= '0;
        locked   <= 1'b0;
        entered  <= 1'b1;
      end else if (restart) begin
        state    <= restart_state;
        cycles   <= '0;
        timeouts <= '0;
        locked   <= 1'b0;
        entered  <= 1'b1;
      end else begin
        case (state)
          BIAS: begin
            cycles <= cycles + 9'd1;
            // The pump's mirrors take most of BIAS to settle, so a manual
            // start waits here too before the running state.
            if (cycles == 9'(BIAS_CYCLES - 1)) begin
              state   <= band_override ? running_state : BAND;
              cycles  <= '0;
              entered <= 1'b1;
            end
          end

          // Steps 0 to 3 set one bit each from the top (band 15 fastest).
          // Step 4 measures the other band of the bracket left by step 3
          // and keeps the one whose count is nearer the target. The next
          // request leaves with the new band, so no cycle is lost between.
          BAND:
            if (!measuring && !band_measure) begin
              band_measure <= 1'b1;
            end else if (band_done) begin
              if (band_step < 3'd3) begin
                band_trial   <= (slow ? band_trial : band_trial & ~step_bit) | (step_bit >> 1);
                band_step    <= band_step + 3'd1;
                band_measure <= 1'b1;
              end else if (band_step == 3'd3) begin
                best_error <= difference;
                best_band  <= band_trial;
                if (slow)
                  band_trial <= (band_trial == 4'd15) ? band_trial : band_trial + 4'd1;
                else
                  band_trial <= band_trial - 4'd1;
                band_step    <= 3'd4;
                band_measure <= 1'b1;
              end else begin
                band_found <= (difference < best_error) ? band_trial : best_band;
                state      <= INTEGER;
                cycles     <= '0;
                entered    <= 1'b1;
              end
            end

          INTEGER, FRACTION, CANCEL: begin
            cycles <= waiting ? cycles + 9'd1 : '0;
            if (locked && loss) begin
              state     <= restart_state;
              locked    <= 1'b0;
              loss_flag <= 1'b1;
              cycles    <= '0;
              entered   <= 1'b1;
            end else if (!locked && lock && !entered) begin
              if (state == running_state) begin
                locked   <= 1'b1;
                timeouts <= '0;
              end else begin
                state   <= (state == INTEGER) ? FRACTION : CANCEL;
                cycles  <= '0;
                entered <= 1'b1;
              end
            end else if (waiting && cycles == 9'(TIMEOUT_CYCLES - 1)) begin
              cycles  <= '0;
              entered <= 1'b1;
              if (timeouts == 2'(TIMEOUTS - 1)) begin
                state        <= STOPPED;
                timeout_flag <= 1'b1;
              end else begin
                state    <= restart_state;
                timeouts <= timeouts + 2'd1;
              end
            end
          end

          STOPPED: ;

          default: state <= IDLE;
        endcase
      end

      // A band search starts on every entry to BAND.
      if (state != BAND) begin
        band_step  <= '0;
        band_trial <= 4'd8;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Band search steps
  // ---------------------------------------------------------------------------

  // Steps 3 and 4 use the long window.
  assign step_bit  = 4'b1000 >> band_step;
  assign band_long = band_step >= 3'd3;

  always_ff @(posedge ref_clock or posedge reset) begin
    if (reset)
      measuring <= 1'b0;
    else if (state != BAND || band_done)
      measuring <= 1'b0;
    else if (band_measure)
      measuring <= 1'b1;
  end


  // ---------------------------------------------------------------------------
  // Trim at a nearby word
  // ---------------------------------------------------------------------------
  // A word whose predicted errors never come close to zero gives the trim no
  // sample of the sum. With the trims not yet valid, CANCEL then runs the
  // modulator at the word plus 2^-10 until they are and for one span of
  // means after that, and returns to the word with the means held until the
  // word, the mode or a trim changes.

  assign average = nearby && trims_valid;

  always_ff @(posedge ref_clock or posedge reset) begin
    if (reset) begin
      nearby     <= 1'b0;
      trims_kept <= 1'b0;
    end else if (!start || start_rise || restart || !trims_valid && trims_kept) begin
      nearby     <= 1'b0;
      trims_kept <= 1'b0;
    end else if (state != CANCEL) begin
      nearby <= 1'b0;
    end else if (nearby) begin
      if (averaged) begin
        nearby     <= 1'b0;
        trims_kept <= 1'b1;
      end
    end else if (!trims_valid && !trims_kept && sum_quiet) begin
      nearby <= 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  always_comb begin
    en           = state != IDLE;
    hold         = state == BAND;
    modulator_en = state == BAND || state == FRACTION || state == CANCEL;
    round_n      = state == INTEGER || state == STOPPED || state == IDLE || state == BIAS;
    dac_enable   = state == CANCEL;
    lms_enable   = state == CANCEL;
    detect_run   = (state == INTEGER || state == FRACTION || state == CANCEL) && !entered;
    detect_mode  = (state == CANCEL) ? 2'd2 : (state == FRACTION) ? 2'd1 : 2'd0;

    if (band_override)
      band = band_manual;
    else if (state == BAND)
      band = band_trial;
    else
      band = band_found;
  end

endmodule
