// -----------------------------------------------------------------------------
// bias_model.sv    bias, pump current by code, vmid and ready
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module bias_model
  import coufrac_model_pkg::*;
(
  input  logic       en,
  input  logic [3:0] icp_code,
  input  real        icp_scale,
  output real        icp_up,
  output real        icp_dn,
  output real        vmid,
  output logic       ready
);

  // Start-up at typical is 91 ns (bias cell datasheet)
  localparam real STARTUP_PS = 100000.0;

  initial begin
    ready = 1'b0;
    vmid  = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Start-up
  // ---------------------------------------------------------------------------

  always @(en) begin
    if ($isunknown(en))
      $fatal(1, "bias: en is unknown at %.0f ps", $realtime);
    if (!en)
      ready = 1'b0;
    else begin
      vmid = get("vmid_v");
      #(STARTUP_PS);
      if (en) ready = 1'b1;
    end
  end

  // ---------------------------------------------------------------------------
  // Pump currents
  // ---------------------------------------------------------------------------

  always @(icp_code or ready or icp_scale) begin
    if (ready && $isunknown(icp_code))
      $fatal(1, "bias: pump code unknown at %.0f ps", $realtime);
    if (ready) begin
      icp_up = icp_scale * icp_up_a(int'(icp_code));
      icp_dn = icp_scale * icp_dn_a(int'(icp_code));
    end else begin
      icp_up = 0.0;
      icp_dn = 0.0;
    end
  end

endmodule
