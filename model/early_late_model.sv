// -----------------------------------------------------------------------------
// early_late_model.sv    early/late flop with its decision offset
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module early_late_model
  import coufrac_model_pkg::*;
(
  input  logic ref_clock,
  input  logic fb,
  output logic early
);

  // early = 1 when fb rose before ref, with fb taken early_offset_ps late.
  // A positive offset needs fb that much ahead to read early. The decision
  // leaves 0.6 ns after ref (typical, early_late datasheet) and holds until
  // the next rising ref edge.

  localparam real CLOCK_TO_EARLY_PS = 600.0;

  real fb_rise_ps = -1.0e12;

  initial early = 1'b0;

  always @(posedge fb) fb_rise_ps = $realtime;

  always @(posedge ref_clock) begin
    automatic real  ref_ps = $realtime;
    automatic real  offset = loaded ? early_offset_ps : 0.0;
    automatic logic decision;
    // fb within the offset after ref counts as early when the offset is negative
    if (offset < 0.0) #(-offset);
    decision = (fb_rise_ps + offset < ref_ps) && (ref_ps - fb_rise_ps - offset < 12500.0);
    fork
      begin
        #(CLOCK_TO_EARLY_PS - ((offset < 0.0) ? -offset : 0.0));
        early = decision;
      end
    join_none
  end

endmodule
