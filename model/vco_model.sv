// -----------------------------------------------------------------------------
// vco_model.sv    16-band oscillator, tap from the present vctrl
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module vco_model
  import coufrac_model_pkg::*;
(
  input  logic       en,
  input  logic [3:0] band,
  input  real        v1,
  input  real        v2,
  input  real        held_current,
  input  logic       held_hold,
  input  real        vmid,
  input  real        since_ps,
  input  real        scale,
  input  real        force_hz,
  input  logic       noise_on,
  output logic       tap,
  output real        vctrl,
  output real        f_hz
);

  // First tap edge after en at typical is 5.7 ns (vco datasheet)
  localparam real START_PS = 5700.0;

  // ---------------------------------------------------------------------------
  // Tap
  // ---------------------------------------------------------------------------
  // Each half period is set by the frequency at vctrl at its start. With
  // noise on, each half period carries the white-FM jitter of its length.

  initial begin
    real half_s;
    tap   = 1'b0;
    vctrl = 0.0;
    f_hz  = 0.0;
    forever begin
      if (en !== 1'b1) begin
        tap = 1'b0;
        @(posedge en);
        #(START_PS);
        continue;
      end
      if ($isunknown(band))
        $fatal(1, "vco: band unknown at %.0f ps", $realtime);
      vctrl = vctrl_at(v1, v2, held_current, held_hold, vmid, ($realtime - since_ps) * PS);
      if (vctrl != vctrl || vctrl < -0.1 || vctrl > filter_vdd + 0.1)
        $fatal(1, "vco: vctrl %g V outside the supply at %.0f ps", vctrl, $realtime);
      f_hz = (force_hz > 0.0) ? force_hz : scale * vco_hz(int'(band), vctrl);
      if (!(f_hz > 1.0e6))
        $fatal(1, "vco: frequency %g Hz at band %0d, vctrl %g V", f_hz, band, vctrl);
      half_s = 0.5 / f_hz;
      if (noise_on) half_s += jitter_sigma_s(f_hz, half_s) * normal();
      #(half_s / PS);
      if (en === 1'b1) tap = ~tap;
    end
  end

endmodule
