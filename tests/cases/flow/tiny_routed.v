// -----------------------------------------------------------------------------
// tiny_routed.v    gate netlist of four flops of known behaviour
// -----------------------------------------------------------------------------

module coufrac_ctrl (in_vec, out_vec);
  input  [3:0] in_vec;
  output [4:0] out_vec;
  wire \control.nearby ;
  wire \control.trims_kept ;
  wire \trim.trims_valid ;
  wire reset_b;
  sky130_fd_sc_hd__inv_1  reset_inverter (.A(in_vec[3]), .Y(reset_b));
  sky130_fd_sc_hd__dfrtp_1 rising (.CLK(in_vec[0]), .D(in_vec[2]), .RESET_B(reset_b), .Q(\control.nearby ));
  sky130_fd_sc_hd__dfrtn_1 falling (.CLK_N(in_vec[0]), .D(in_vec[2]), .RESET_B(reset_b), .Q(\control.trims_kept ));
  sky130_fd_sc_hd__dfstp_1 preset (.CLK(in_vec[0]), .D(in_vec[2]), .SET_B(reset_b), .Q(\trim.trims_valid ));
  sky130_fd_sc_hd__conb_1 tie (.HI(out_vec[3]), .LO(out_vec[4]));
  assign out_vec[0] = \control.nearby ;
  assign out_vec[1] = \control.trims_kept ;
  assign out_vec[2] = \trim.trims_valid ;
endmodule
