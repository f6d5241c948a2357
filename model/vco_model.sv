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
  // Phase
  // ---------------------------------------------------------------------------
  // The phase is the integral of the frequency at the present vctrl, taken by
  // the trapezoid rule between tap edges and every change of the filter's
  // current, so a pump or DAC pulse shorter than a half period acts at its own
  // time. The tap toggles each time the phase passes half a cycle. With noise
  // on, each half period carries the white-FM jitter of its length.

  real phase      = 0.0;
  real last_ps    = 0.0;
  real last_hz    = 0.0;
  int  generation = 0;
  bit  running    = 0;

  function automatic real frequency_now();
    real hz;
    if ($isunknown(band))
      $fatal(1, "vco: band unknown at %.0f ps", $realtime);
    vctrl = vctrl_at(v1, v2, held_current, held_hold, vmid, ($realtime - since_ps) * PS);
    if (vctrl != vctrl || vctrl < -0.1 || vctrl > filter_vdd + 0.1)
      $fatal(1, "vco: vctrl %g V outside the supply at %.0f ps", vctrl, $realtime);
    hz = (force_hz > 0.0) ? force_hz : scale * vco_hz(int'(band), vctrl);
    if (!(hz > 1.0e6))
      $fatal(1, "vco: frequency %g Hz at band %0d, vctrl %g V", hz, band, vctrl);
    f_hz = hz;
    return hz;
  endfunction

  function automatic void advance();
    real now_hz = frequency_now();
    phase   += 0.5 * (last_hz + now_hz) * ($realtime - last_ps) * PS;
    last_ps  = $realtime;
    last_hz  = now_hz;
  endfunction

  // A new schedule makes every earlier one stale.
  task automatic schedule();
    automatic int  mine    = ++generation;
    automatic real wait_ps = (phase < 0.5) ? (0.5 - phase) / last_hz / PS : 0.0;
    fork
      begin
        #(wait_ps);
        if (mine == generation && running) toggle();
      end
    join_none
  endtask

  task automatic toggle();
    advance();
    tap    = ~tap;
    phase -= 0.5;
    if (noise_on) phase -= last_hz * jitter_sigma_s(last_hz, 0.5 / last_hz) * normal();
    schedule();
  endtask

  // ---------------------------------------------------------------------------
  // Start and stop
  // ---------------------------------------------------------------------------

  initial begin
    tap   = 1'b0;
    vctrl = 0.0;
    f_hz  = 0.0;
  end

  always @(en) begin
    if (en === 1'b1) begin
      #(START_PS);
      if (en === 1'b1 && !running) begin
        running = 1;
        phase   = 0.0;
        last_ps = $realtime;
        last_hz = frequency_now();
        schedule();
      end
    end else begin
      running = 0;
      generation++;
      tap = 1'b0;
    end
  end

  always @(since_ps) begin
    if (running) begin
      advance();
      schedule();
    end
  end

endmodule
