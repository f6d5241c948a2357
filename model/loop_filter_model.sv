// -----------------------------------------------------------------------------
// loop_filter_model.sv    R, C1 and C2 integrated exactly between events
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module loop_filter_model
  import coufrac_model_pkg::*;
(
  input  real  current,
  input  logic hold,
  input  real  vmid,
  output real  v1,
  output real  v2,
  output real  held_current,
  output logic held_hold,
  output real  since_ps
);

  // The state (v1, v2) is committed at every change of the input current or
  // of hold. Readers between events call vctrl_at() on the committed state.

  real vctrl_start = 0.9;

  initial begin
    if (!$value$plusargs("vctrl0=%f", vctrl_start)) vctrl_start = 0.9;
    v1           = vctrl_start;
    v2           = vctrl_start;
    held_current = 0.0;
    held_hold    = 1'b0;
    since_ps     = 0.0;
  end

  always @(current or hold or vmid) begin
    real v1_next;
    real v2_next;
    if ($isunknown(hold))
      $fatal(1, "filter: hold is unknown at %.0f ps", $realtime);
    if (current != current)
      $fatal(1, "filter: current is not a number at %.0f ps", $realtime);
    filter_advance(v1, v2, held_current, held_hold, vmid, ($realtime - since_ps) * PS,
                   v1_next, v2_next);
    v1           = v1_next;
    v2           = v2_next;
    held_current = current;
    held_hold    = hold;
    since_ps     = $realtime;
  end

endmodule
