// -----------------------------------------------------------------------------
// pump_dac_model.sv    charge pump and cancellation DAC currents
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module pump_dac_model
  import coufrac_model_pkg::*;
(
  input  logic        up,
  input  logic        dn,
  input  logic        pre,
  input  logic        tap,
  input  logic        dac_en,
  input  logic        sign,
  input  logic [47:0] th,
  input  logic [5:0]  ts,
  input  logic [5:0]  tk,
  input  logic        hold,
  input  real         icp_up,
  input  real         icp_dn,
  input  real         gain_src,
  input  real         gain_snk,
  output real         current,
  output logic        window,
  output int          code_moves
);

  // ---------------------------------------------------------------------------
  // Window
  // ---------------------------------------------------------------------------
  // pre leaves its tap edge div_pre_delay_ps late and fb leaves the tap edge 3
  // cycles on div_fb_delay_ps late. The window lasts window_cycles tap
  // periods, centred window_centre_cycles after fb, with the tap period as
  // measured over the last cycle.

  real tap_rise_ps   = -1.0;
  real tap_period_ps = 0.0;

  initial window = 1'b0;

  always @(posedge tap) begin
    if (tap_rise_ps >= 0.0) tap_period_ps = $realtime - tap_rise_ps;
    tap_rise_ps = $realtime;
  end

  always @(posedge pre) begin
    automatic real fb_ps;
    automatic real open_ps;
    automatic real close_ps;
    if (tap_period_ps <= 0.0)
      flag($sformatf("pump_dac: pre at %.0f ps before any tap period", $realtime));
    else begin
      fb_ps    = $realtime - div_pre_delay_ps + 3.0 * tap_period_ps + div_fb_delay_ps;
      open_ps  = fb_ps + (window_centre_cycles - 0.5 * window_cycles) * tap_period_ps;
      close_ps = fb_ps + (window_centre_cycles + 0.5 * window_cycles) * tap_period_ps;
      if (open_ps < $realtime) open_ps = $realtime;
      fork
        begin
          #(open_ps - $realtime)  window = 1'b1;
          #(close_ps - $realtime) window = 1'b0;
        end
      join_none
    end
  end

  // ---------------------------------------------------------------------------
  // Code checks
  // ---------------------------------------------------------------------------

  // Out of lock ref and fb drift apart and the code may move inside the
  // window, so moves are counted here and judged by the harness.
  initial code_moves = 0;

  always @(th or sign or dac_en) begin
    if (window) code_moves++;
    if ($isunknown({th, sign, dac_en}))
      flag($sformatf("pump_dac: code unknown at %.0f ps", $realtime));
    else if ((th & (th + 48'd1)) != 48'd0)
      flag($sformatf("pump_dac: thermometer %h not contiguous from th0 at %.0f ps", th, $realtime));
  end

  // ---------------------------------------------------------------------------
  // Current into vctrl
  // ---------------------------------------------------------------------------
  // One unit is dac_unit_ratio times the pump current times the trim gain of
  // its half. The sink half (sign 1) cancels up pulses and the source half
  // down pulses.

  always @(up or dn or window or hold or icp_up or icp_dn or th or sign or dac_en or ts or tk
           or gain_src or gain_snk) begin
    real pump;
    real unit;
    int  units;
    pump = 0.0;
    if (!hold) begin
      if (up === 1'b1) pump += icp_up;
      if (dn === 1'b1) pump -= icp_dn;
      if (window && dac_en === 1'b1) begin
        units = $countones(th);
        unit  = dac_unit_ratio * 0.5 * (icp_up + icp_dn);
        if (sign === 1'b1)
          pump -= units * unit * gain_snk * trim_gain(int'(tk));
        else
          pump += units * unit * gain_src * trim_gain(int'(ts));
      end
    end
    current = pump;
  end

endmodule
