// -----------------------------------------------------------------------------
// loop_logic.sv    coufrac_ctrl with its host writes for the loop co-simulation
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module loop_logic #(
  parameter int N_INT    = 19,
  parameter int FRAC     = 16384,
  parameter int MODE     = 2,
  parameter int BAND     = 10,
  parameter int ICP_CODE = 8,
  parameter int TRIM_SRC = 32,
  parameter int TRIM_SNK = 32
) (
  input  logic [3:0]   in,
  output logic [76:64] out_high,
  output logic [63:32] out_middle,
  output logic [31:0]  out_low
);

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------

  logic ref_clock;
  logic fb;
  logic reset;
  logic early;

  assign ref_clock = in[0];
  assign fb        = in[1];
  assign reset     = in[2];
  assign early     = in[3];

  // ---------------------------------------------------------------------------
  // Parameter checks
  // ---------------------------------------------------------------------------

  if (MODE < 0 || MODE > 2) begin : mode_check
    $error("MODE must be 0, 1 or 2");
  end

  if (N_INT < 16 || N_INT > 20 || (N_INT == 20 && FRAC != 0)) begin : word_check
    $error("N_INT + FRAC / 2^24 must lie within 16 to 20");
  end

  if (BAND < 0 || BAND > 15 || ICP_CODE < 0 || ICP_CODE > 15) begin : band_check
    $error("BAND and ICP_CODE must lie within 0 to 15");
  end

  if (TRIM_SRC < 0 || TRIM_SRC > 63 || TRIM_SNK < 0 || TRIM_SNK > 63) begin : trim_check
    $error("TRIM_SRC and TRIM_SNK must lie within 0 to 63");
  end

  // ---------------------------------------------------------------------------
  // Host writes
  // ---------------------------------------------------------------------------
  // The host presets the band override, the band's pump code, both trims and
  // the word, then starts in the mode: a manual start, which skips band
  // search. Writes leave on the falling ref edge, so each is sampled on the
  // rising edge after it, and begin a few cycles after reset, once the
  // logic's own reset synchronizer has let go.

  localparam int WRITES     = 6;
  localparam int WAIT_EDGES = 2;

  logic [4:0]  address [WRITES];
  logic [23:0] value   [WRITES];

  assign address[0] = 5'd5;          assign value[0] = 24'(16 + BAND);
  assign address[1] = 5'(16 + BAND); assign value[1] = 24'(ICP_CODE);
  assign address[2] = 5'd3;          assign value[2] = 24'(TRIM_SRC);
  assign address[3] = 5'd4;          assign value[3] = 24'(TRIM_SNK);
  assign address[4] = 5'd2;          assign value[4] = 24'(FRAC);
  assign address[5] = 5'd0;          assign value[5] = 24'(MODE + 4);

  if (N_INT != 19) begin : n_int_check
    $error("the host writes leave n_int at its reset value of 19");
  end

  logic        host_write   = 1'b0;
  logic [4:0]  host_address = '0;
  logic [23:0] host_data    = '0;
  integer      write_index  = 0;
  integer      wait_count   = 0;

  always @(negedge ref_clock) begin
    if (reset !== 1'b0) begin
      host_write <= 1'b0;
      wait_count <= 0;
    end else if (wait_count < WAIT_EDGES) begin
      wait_count <= wait_count + 1;
    end else if (write_index >= WRITES) begin
      host_write <= 1'b0;
    end else begin
      host_write   <= 1'b1;
      host_address <= address[write_index];
      host_data    <= value[write_index];
      write_index  <= write_index + 1;
    end
  end

  // ---------------------------------------------------------------------------
  // Logic under test
  // ---------------------------------------------------------------------------

  logic [109:0] out_vec;

  coufrac_ctrl control (
    .in_vec  ({host_data, host_address, host_write, reset, early, fb, ref_clock}),
    .out_vec (out_vec)
  );

  // The Icarus shim of d_cosim handles at most 32 bits a port, so the 77
  // outputs that reach the blocks leave as three ports. Their node lists join
  // into one list, out_vec[76] first.
  assign {out_high, out_middle, out_low} = out_vec[76:0];

  // ---------------------------------------------------------------------------
  // Log
  // ---------------------------------------------------------------------------

  integer log_file;
  integer fb_count   = 0;
  integer code_count = 0;
  integer fb_index;
  integer code_index;
  real    d_cycles;

  assign d_cycles = real'(control.d) / 16777216.0;

  initial log_file = $fopen("logic.log", "w");

  // $fstrobe prints after this edge's updates and reads its arguments then,
  // so each line takes a copy of its index. Edges under reset are not logged,
  // so index 0 is the first fb edge after reset.
  always @(posedge fb) begin
    if (reset === 1'b0) begin
      fb_index = fb_count;
      fb_count = fb_count + 1;
      $fstrobe(log_file, "fb %0d %0d %.12f", fb_index, control.ratio, d_cycles);
    end
  end

  // The shim drives every input from x to 0 at time zero, which is a falling
  // edge of ref, so that one is not logged.
  always @(negedge ref_clock) begin
    if ($realtime > 0 && reset === 1'b0) begin
      code_index = code_count;
      code_count = code_count + 1;
      $fstrobe(log_file, "code %0d %0d", code_index, control.code);
    end
  end

  final $fclose(log_file);

endmodule
