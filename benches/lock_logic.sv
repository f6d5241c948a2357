// -----------------------------------------------------------------------------
// lock_logic.sv    modulator and DAC code for the lock run
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lock_logic #(
  parameter int N_INT = 19,
  parameter int FRAC  = 16384,
  parameter int MODE  = 2
) (
  input  logic [2:0]   in,
  output logic [54:32] out_high,
  output logic [31:0]  out_low
);

  // ---------------------------------------------------------------------------
  // Inputs and mode
  // ---------------------------------------------------------------------------

  logic ref_clock;
  logic fb;
  logic reset;

  assign ref_clock = in[0];
  assign fb        = in[1];
  assign reset     = in[2];

  // 0 integer, 1 fractional, 2 cancelled
  localparam logic MODULATOR_EN = MODE != 0;
  localparam logic DITHER_EN    = MODE == 2;
  localparam logic DAC_EN       = MODE == 2;

  // ---------------------------------------------------------------------------
  // Parameter checks
  // ---------------------------------------------------------------------------

  if (MODE < 0 || MODE > 2) begin : mode_check
    $error("MODE must be 0, 1 or 2");
  end

  if (N_INT < 16 || N_INT > 20 || (N_INT == 20 && FRAC != 0)) begin : word_check
    $error("N_INT + FRAC / 2^24 must lie within 16 to 20");
  end

  if (FRAC < 0 || FRAC > 16777215) begin : fraction_check
    $error("FRAC must lie within 0 to 2^24 - 1");
  end

  // ---------------------------------------------------------------------------
  // Logic under test
  // ---------------------------------------------------------------------------

  logic        [4:0]  ratio;
  logic signed [26:0] d;
  logic signed [26:0] d_mash;
  logic               p;
  logic signed [6:0]  code;
  logic               sign;
  logic        [47:0] th;
  logic               dac_en;

  mash2 #(
    .RESET_RATIO  (5'(N_INT))
  ) modulator (
    .fb           (fb),
    .reset        (reset),
    .modulator_en (MODULATOR_EN),
    .dither_en    (DITHER_EN),
    .n_int        (5'(N_INT)),
    .frac         (24'(FRAC)),
    .ratio        (ratio),
    .d            (d),
    .d_mash       (d_mash),
    .p            (p)
  );

  dac_code requantizer (
    .ref_clock (ref_clock),
    .reset     (reset),
    .enable    (DAC_EN),
    .d         (d),
    .code      (code),
    .sign      (sign),
    .th        (th),
    .dac_en    (dac_en)
  );

  // The Icarus shim of d_cosim handles at most 32 bits a port, so out leaves
  // as two ports. Their node lists join into one list of 55, out[54] first.
  logic [54:0] out;

  assign out                 = {th, dac_en, sign, ratio};
  assign {out_high, out_low} = out;

  // ---------------------------------------------------------------------------
  // Log
  // ---------------------------------------------------------------------------

  integer log_file;
  integer fb_count   = 0;
  integer code_count = 0;
  integer fb_index;
  integer code_index;
  real    d_cycles;

  assign d_cycles = real'(d) / 16777216.0;

  initial log_file = $fopen("logic.log", "w");

  // $fstrobe prints after this edge's updates and reads its arguments then,
  // so each line takes a copy of its index. Edges under reset are not logged,
  // so index 0 is the first fb edge after reset.
  always @(posedge fb) begin
    if (reset === 1'b0) begin
      fb_index = fb_count;
      fb_count = fb_count + 1;
      $fstrobe(log_file, "fb %0d %0d %.12f", fb_index, ratio, d_cycles);
    end
  end

  // The shim drives every input from x to 0 at time zero, which is a falling
  // edge of ref, so that one is not logged.
  always @(negedge ref_clock) begin
    if ($realtime > 0 && reset === 1'b0) begin
      code_index = code_count;
      code_count = code_count + 1;
      $fstrobe(log_file, "code %0d %0d", code_index, code);
    end
  end

  final $fclose(log_file);

endmodule
