// -----------------------------------------------------------------------------
// dac_code_direct.sv    direct form of the DAC code, for equivalence
// -----------------------------------------------------------------------------
// rtl/dac_code.sv as it stood before its sum was formed once; the module is
// renamed so that both can be read together.


module dac_code_direct (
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
  localparam logic signed [27:0] HALF_CYCLE = 28'sd16 <<< 19;
  localparam logic signed [19:0] ERROR_HIGH = 20'sd262143;
  localparam logic signed [19:0] ERROR_LOW  = -20'sd262144;
  localparam logic signed [8:0]  CODE_HIGH  = 9'sd48;
  localparam logic signed [8:0]  CODE_LOW   = -9'sd48;

  // ---------------------------------------------------------------------------
  // Requantizer
  // ---------------------------------------------------------------------------

  logic signed [19:0] error;
  logic signed [27:0] value;
  logic signed [8:0]  rounded;
  logic signed [8:0]  limited;
  logic signed [27:0] residue;
  logic signed [19:0] error_next;
  logic        [5:0]  magnitude;
  logic        [47:0] th_next;

  assign value   = 28'(d) - HALF_CYCLE + 28'(error);
  assign rounded = 9'((value + 28'sd262144) >>> 19);
  assign residue = value - (28'(limited) <<< 19);

  always_comb begin
    if (rounded > CODE_HIGH)
      limited = CODE_HIGH;
    else if (rounded < CODE_LOW)
      limited = CODE_LOW;
    else
      limited = rounded;
  end

  // Clamp the error on overload so the feedback cannot wind up.
  always_comb begin
    if (residue > 28'(ERROR_HIGH))
      error_next = ERROR_HIGH;
    else if (residue < 28'(ERROR_LOW))
      error_next = ERROR_LOW;
    else
      error_next = 20'(residue);
  end

  // ---------------------------------------------------------------------------
  // Thermometer
  // ---------------------------------------------------------------------------

  assign magnitude = limited[8] ? 6'(-limited) : 6'(limited);

  always_comb begin
    for (int unit = 0; unit < 48; unit++)
      th_next[unit] = unit < magnitude;
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  always_ff @(negedge ref_clock) begin
    if (reset || !enable) begin
      error  <= '0;
      code   <= '0;
      sign   <= 1'b0;
      th     <= '0;
      dac_en <= 1'b0;
    end else begin
      error  <= error_next;
      code   <= 7'(limited);
      sign   <= limited > 0;
      th     <= th_next;
      dac_en <= 1'b1;
    end
  end

endmodule
