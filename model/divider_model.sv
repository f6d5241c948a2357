// -----------------------------------------------------------------------------
// divider_model.sv    divide by 8 to 31, fb and pre
// -----------------------------------------------------------------------------

`timescale 1ps/1fs

module divider_model
  import coufrac_model_pkg::*;
(
  input  logic       tap,
  input  logic [4:0] ratio,
  output logic       fb,
  output logic       pre,
  output int         count,
  output int         ratio_taken
);

  // A period starts on the tap edge that raises fb. The ratio is read 3 tap
  // cycles after that edge, once the logic has moved it on fb, and must hold
  // until the period ends. pre rises 3 tap cycles before the period's end and
  // each output stays high for 7 tap cycles.

  localparam int RATIO_READ = 3;
  localparam int PRE_LEAD   = 3;
  localparam int HIGH       = 7;

  logic [4:0] ratio_read;
  bit         fb_seen = 0;

  initial begin
    fb          = 1'b0;
    pre         = 1'b0;
    count       = 0;
    ratio_taken = 0;
  end

  // ---------------------------------------------------------------------------
  // Count
  // ---------------------------------------------------------------------------

  always @(posedge tap) begin
    count++;

    if (count == RATIO_READ || ratio_taken == 0) begin
      if ($isunknown(ratio))
        $fatal(1, "divider: ratio unknown at %.0f ps", $realtime);
      ratio_read  = ratio;
      ratio_taken = int'(ratio);
      // Before the first fb edge a word below 8 can only come from logic
      // that has not yet taken its reset, so it is counted as 8 without a
      // flag.
      if (ratio < 8) begin
        if (fb_seen)
          flag($sformatf("divider: ratio %0d below 8 at %.0f ps", ratio, $realtime));
        ratio_taken = 8;
      end
    end else if (count > RATIO_READ && ratio !== ratio_read) begin
      flag($sformatf("divider: ratio moved from %0d to %0d inside its period at %.0f ps",
                     ratio_read, ratio, $realtime));
      ratio_read = ratio;
    end

    if (count == ratio_taken - PRE_LEAD) launch_pre(1'b1);
    if (count == HIGH - PRE_LEAD)        launch_pre(1'b0);
    if (count == HIGH)                   launch_fb(1'b0);
    if (count == ratio_taken) begin
      count = 0;
      launch_fb(1'b1);
      fb_seen = 1;
    end
  end

  // ---------------------------------------------------------------------------
  // Output delays
  // ---------------------------------------------------------------------------

  task automatic launch_fb(logic level);
    fork
      begin
        #(div_fb_delay_ps);
        fb = level;
      end
    join_none
  endtask

  task automatic launch_pre(logic level);
    fork
      begin
        #(div_pre_delay_ps);
        pre = level;
      end
    join_none
  endtask

endmodule
