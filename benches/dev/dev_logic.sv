// -----------------------------------------------------------------------------
// dev_logic.sv    loop logic with behavioural divider, PFD and DAC timing
// -----------------------------------------------------------------------------
// Development bench only. ngspice runs one Icarus instance a deck, so the
// behavioural stand-ins for the digital blocks share the logic's instance.
// The d_cosim shim takes at most 32 bits a port and lists each port's nodes
// most significant bit first.

`timescale 1ns / 1ps

module dev_logic #(
  parameter int N_INT        = 19,
  parameter int FRAC         = 16384,
  parameter int MODE         = 2,
  parameter int BAND         = 10,
  parameter int ICP_CODE     = 8,
  parameter int TRIM_SRC     = 32,
  parameter int TRIM_SNK     = 32,
  parameter int CONTROLLER   = 1,
  parameter int BEH_DIVIDER  = 1,
  parameter int BEH_PFD      = 1,
  parameter int FB_DELAY_PS  = 0,
  parameter int PRE_DELAY_PS = 0
) (
  input  logic [5:0]   in,
  output logic [76:64] out_high,
  output logic [63:32] out_middle,
  output logic [31:0]  out_low,
  output logic [11:0]  out_model
);

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------

  logic reference, fb_analog, reset, tap, pre_analog, early;

  assign reference  = in[0];
  assign fb_analog  = in[1];
  assign reset      = in[2];
  assign tap        = in[3];
  assign pre_analog = in[4];
  assign early      = in[5];

  // ---------------------------------------------------------------------------
  // Behavioural divider
  // ---------------------------------------------------------------------------
  // Counts down from ratio - 1. fb is high in states 5 to 0 and pre in states 8
  // to 3, so pre leads fb by three tap cycles and the ratio loaded six cycles
  // after an fb edge sets the interval that started at that edge.

  logic [76:0] logic_out;
  logic [4:0]  ratio;
  logic [4:0]  state = 5'd18;
  logic        fb_model, pre_model;

  assign ratio = logic_out[4:0];

  always_ff @(posedge tap) begin
    if (state == 5'd0) state <= ratio - 5'd1;
    else               state <= state - 5'd1;
  end

  // Delays from tap to fb and pre, fitted to the divider bench at the corner.
  assign #(FB_DELAY_PS * 1ps)  fb_model  = state <= 5'd5;
  assign #(PRE_DELAY_PS * 1ps) pre_model = state <= 5'd8 && state >= 5'd3;

  logic fb, pre;
  assign fb  = BEH_DIVIDER ? fb_model  : fb_analog;
  assign pre = BEH_DIVIDER ? pre_model : pre_analog;

  // ---------------------------------------------------------------------------
  // Logic under test
  // ---------------------------------------------------------------------------

  // CONTROLLER 1 runs coufrac_ctrl with its host writes; 0 runs the
  // modulator and DAC code alone, with the preset lines on tie cells in the
  // deck, for a run that starts in lock.
  if (CONTROLLER != 0) begin : controller
    loop_logic #(.N_INT(N_INT), .FRAC(FRAC), .MODE(MODE), .BAND(BAND), .ICP_CODE(ICP_CODE),
                 .TRIM_SRC(TRIM_SRC), .TRIM_SNK(TRIM_SNK)) logic_core (
      .in         ({early, reset, fb, reference}),
      .out_high   (logic_out[76:64]),
      .out_middle (logic_out[63:32]),
      .out_low    (logic_out[31:0])
    );
  end else begin : modulator_only
    lock_logic #(.N_INT(N_INT), .FRAC(FRAC), .MODE(MODE)) logic_core (
      .in       ({reset, fb, reference}),
      .out_high (logic_out[54:32]),
      .out_low  (logic_out[31:0])
    );
    assign logic_out[76:55] = '0;
  end

  assign {out_high, out_middle, out_low} = logic_out;

  // ---------------------------------------------------------------------------
  // Behavioural PFD
  // ---------------------------------------------------------------------------

  logic up = 1'b0, dn = 1'b0, pfd_reset;

  assign #0.2 pfd_reset = up & dn;

  always @(posedge reference or posedge pfd_reset)
    if (pfd_reset) up <= 1'b0;
    else           up <= BEH_PFD != 0;

  always @(posedge fb or posedge pfd_reset)
    if (pfd_reset) dn <= 1'b0;
    else           dn <= BEH_PFD != 0;

  // ---------------------------------------------------------------------------
  // DAC pulse, four tap cycles centred on fb
  // ---------------------------------------------------------------------------
  // States 7 to 4 with fb's own delay, as the window's retiming flops give it.

  logic pulse;
  assign #(FB_DELAY_PS * 1ps) pulse = state <= 5'd7 && state >= 5'd4;

  // ---------------------------------------------------------------------------
  // DAC magnitude from the thermometer code
  // ---------------------------------------------------------------------------

  logic [5:0] magnitude;

  always_comb begin
    magnitude = '0;
    for (int i = 0; i < 48; i++) magnitude += 6'(logic_out[7 + i]);
  end

  logic source_on, sink_on;
  assign sink_on   = pulse & logic_out[6] &  logic_out[5];
  assign source_on = pulse & logic_out[6] & ~logic_out[5];

  assign out_model = {magnitude, sink_on, source_on, dn, up, pre_model, fb_model};

endmodule
