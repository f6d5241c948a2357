// -----------------------------------------------------------------------------
// dac_code.sv    cancellation DAC code with first-order error feedback
// -----------------------------------------------------------------------------

module dac_code (
  input  logic               ref_clock,
  input  logic               reset,
  input  logic               enable,
  input  logic signed [26:0] d,
  output logic signed [6:0]  code,
  output logic               sign,
  output logic        [47:0] th,
  output logic               dac_en
);

  // Units of 2^-19, so 32 D is d itself.
  localparam logic [18:0] HALF_STEP = 19'd262144;

  // ---------------------------------------------------------------------------
  // Requantizer
  // ---------------------------------------------------------------------------

  // c = round(32 D - 16 + e), held within +-48. The error register holds
  // e plus a half step, 0 to 2^19 - 1, so that one two-input sum of D and
  // that register carries the rounding. The sum's top nine bits are c + 16
  // before the limit and its low nineteen bits the next biased error. Every
  // later test compares the top bits with constants, so the sum's carry
  // chain is the only adder between D, which crosses from fb, and the
  // falling ref edge.
  logic        [18:0] error_biased;
  logic signed [27:0] sum;
  logic signed [8:0]  level;
  logic               over;
  logic               under;
  logic signed [8:0]  limited;
  logic        [18:0] error_biased_next;
  logic        [47:0] th_next;

  assign sum   = 28'(d) + $signed({9'd0, error_biased});
  assign level = sum[27:19];
  assign over  = level > 9'sd64;
  assign under = level < -9'sd32;

  always_comb begin
    if (over)
      limited = 9'sd48;
    else if (under)
      limited = -9'sd48;
    else
      limited = level - 9'sd16;
  end

  // Clamp the error on overload so the feedback cannot wind up.
  always_comb begin
    if (over)
      error_biased_next = '1;
    else if (under)
      error_biased_next = '0;
    else
      error_biased_next = sum[18:0];
  end

  // ---------------------------------------------------------------------------
  // Thermometer
  // ---------------------------------------------------------------------------

  // Unit u carries code when c > u or c < -u, that is level > u + 16 or
  // level < 16 - u, which also holds on overload.
  always_comb begin
    for (int unit = 0; unit < 48; unit++)
      th_next[unit] = (level > 9'(unit + 16)) || (level < 9'(16 - unit));
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(negedge ref_clock) begin
    if (reset || !enable) begin
      error_biased <= HALF_STEP;
      code         <= '0;
      sign         <= 1'b0;
      th           <= '0;
      dac_en       <= 1'b0;
    end else begin
      error_biased <= error_biased_next;
      code         <= 7'(limited);
      sign         <= limited > 0;
      th           <= th_next;
      dac_en       <= 1'b1;
    end
  end

endmodule
