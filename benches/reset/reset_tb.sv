// -----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of coufrac_ctrl after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  // ---------------------------------------------------------------------------
  // Two copies of the logic
  // ---------------------------------------------------------------------------

  // Both copies see the same stimulus but for fb. fb_running toggles fb with
  // ref from the start. fb_still holds fb low throughout, as at power-up,
  // where the sequencer keeps en low in reset and in IDLE, so the ring is
  // parked and the divider has no tap.
  logic [33:0]  in_vec;
  logic [33:0]  in_still;
  logic [109:0] out_running;
  logic [109:0] out_still;

  assign in_still = {in_vec[33:2], 1'b0, in_vec[0]};

  coufrac_ctrl fb_running (
    .in_vec  (in_vec),
    .out_vec (out_running)
  );

  coufrac_ctrl fb_still (
    .in_vec  (in_still),
    .out_vec (out_still)
  );

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // Reset rises with every other input unknown, then ref (and fb in the
  // running copy) start while it is held, then it falls and ref runs on for
  // eight cycles. +no_reset leaves reset low, so that a test can see the
  // count rise.
  logic reset_level;

  initial begin
    reset_level = !$test$plusargs("no_reset");
    in_vec = 'x;
    #1;
    in_vec[3] = reset_level;
    #20;
    in_vec[0]     = 1'b0;
    in_vec[1]     = 1'b0;
    in_vec[2]     = 1'b0;
    in_vec[4]     = 1'b0;
    in_vec[9:5]   = 5'd6;
    in_vec[33:10] = 24'd0;
    repeat (4) begin
      #12.5 in_vec[0] = 1'b1;
      #1    in_vec[1] = 1'b1;
      #11.5 in_vec[0] = 1'b0;
      #1    in_vec[1] = 1'b0;
    end
    #12.5 in_vec[3] = 1'b0;
    if (!reset_level)
      in_vec[4] = 1'bx;
    repeat (8) begin
      #12.5 in_vec[0] = 1'b1;
      #1    in_vec[1] = 1'b1;
      #11.5 in_vec[0] = 1'b0;
      #1    in_vec[1] = 1'b0;
    end
    #5;

    report();
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Count
  // ---------------------------------------------------------------------------

  function automatic integer unknown_bits(string name, logic [109:0] outputs);
    integer count = 0;
    for (int index = 0; index < 110; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        count++;
        $display("unknown %s out_vec[%0d] = %b", name, index, outputs[index]);
      end
    return count;
  endfunction

  task automatic report();
    integer running;
    integer still;
    running = unknown_bits("fb_running", out_running);
    still   = unknown_bits("fb_still", out_still);
    $display("unknown_outputs_fb_running = %0d", running);
    $display("unknown_outputs_fb_still = %0d", still);
    $display("unknown_outputs = %0d", running + still);
  endtask

endmodule
