// -----------------------------------------------------------------------------
// dac_code_miter.sv    dac_code against its direct form
// -----------------------------------------------------------------------------

module dac_code_miter (
  input  logic               ref_clock,
  input  logic               reset,
  input  logic               enable,
  input  logic signed [26:0] d,
  output logic               same
);

  logic signed [6:0] code_direct;
  logic signed [6:0] code;
  logic              sign_direct;
  logic              sign;
  logic [47:0]       th_direct;
  logic [47:0]       th;
  logic              dac_en_direct;
  logic              dac_en;

  dac_code_direct direct (
    .ref_clock (ref_clock),
    .reset     (reset),
    .enable    (enable),
    .d         (d),
    .code      (code_direct),
    .sign      (sign_direct),
    .th        (th_direct),
    .dac_en    (dac_en_direct)
  );

  dac_code product (
    .ref_clock (ref_clock),
    .reset     (reset),
    .enable    (enable),
    .d         (d),
    .code      (code),
    .sign      (sign),
    .th        (th),
    .dac_en    (dac_en)
  );

  // The error register against its biased copy, which the induction needs
  logic same_error;

  assign same_error = direct.error == $signed({1'b0, product.error_biased}) - 20'sd262144;
  assign same       = code == code_direct && sign == sign_direct && th == th_direct
                      && dac_en == dac_en_direct && same_error;

endmodule
