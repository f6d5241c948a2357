// -----------------------------------------------------------------------------
// coufrac_ctrl.sv    control logic top for co-simulation
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module coufrac_ctrl (
  input  logic [33:0]  in_vec,
  output logic [109:0] out_vec
);

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------

  logic        ref_clock;
  logic        fb;
  logic        early;
  logic        reset;
  logic        host_write;
  logic [4:0]  host_address;
  logic [23:0] host_data;

  assign ref_clock    = in_vec[0];
  assign fb           = in_vec[1];
  assign early        = in_vec[2];
  assign reset        = in_vec[3];
  assign host_write   = in_vec[4];
  assign host_address = in_vec[9:5];
  assign host_data    = in_vec[33:10];

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  // Placeholder until the blocks are tied in: idle, ratio 19, DAC off.
  assign out_vec = {1'b0, 8'd0, 24'd0, 1'b0, 1'b0, 4'd8, 4'd0, 6'd32, 6'd32,
                    48'd0, 1'b0, 1'b0, 5'd19};

endmodule
