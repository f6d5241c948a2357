// -----------------------------------------------------------------------------
// pfd_model.sv    tri-state PFD with reset delay and minimum pulse
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module pfd_model
  import coufrac_model_pkg::*;
(
  input  logic ref_clock,
  input  logic fb,
  output logic up,
  output logic dn
);

  // up rises on ref and dn on fb. Once both are high the reset clears them
  // pfd_reset_ps after the later edge, and neither falls before it has been
  // high for pfd_min_pulse_ps. Edges that arrive during the reset are lost.

  real up_rise_ps;
  real dn_rise_ps;
  bit  resetting = 0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clock) begin
    if (!up && !resetting) begin
      up         = 1'b1;
      up_rise_ps = $realtime;
      if (dn) clear();
    end
  end

  always @(posedge fb) begin
    if (!dn && !resetting) begin
      dn         = 1'b1;
      dn_rise_ps = $realtime;
      if (up) clear();
    end
  end

  // ---------------------------------------------------------------------------
  // Reset
  // ---------------------------------------------------------------------------

  task automatic clear();
    real reset_ps    = $realtime + pfd_reset_ps;
    real min_pulse   = pfd_min_pulse_ps;
    real up_fall_ps  = (up_rise_ps + min_pulse > reset_ps) ? up_rise_ps + min_pulse : reset_ps;
    real dn_fall_ps  = (dn_rise_ps + min_pulse > reset_ps) ? dn_rise_ps + min_pulse : reset_ps;
    resetting = 1;
    fork
      begin
        if (up_fall_ps <= dn_fall_ps) begin
          #(up_fall_ps - $realtime) up = 1'b0;
          #(dn_fall_ps - $realtime) dn = 1'b0;
        end else begin
          #(dn_fall_ps - $realtime) dn = 1'b0;
          #(up_fall_ps - $realtime) up = 1'b0;
        end
        resetting = 0;
      end
    join_none
  endtask

endmodule
