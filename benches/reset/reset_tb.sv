// -----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of coufrac_ctrl after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

  logic [33:0]  in_vec;
  logic [109:0] out_vec;

  coufrac_ctrl logic_under_test (
    .in_vec  (in_vec),
    .out_vec (out_vec)
  );

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // Reset rises with every other input unknown, then ref and fb start while
  // it is held, then it falls and both clocks run on.
  // +no_reset leaves reset low, so that a test can see the count rise.
  integer unknown_outputs;
  logic   reset_level;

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

    unknown_outputs = 0;
    for (int index = 0; index < 110; index++)
      if (out_vec[index] !== 1'b0 && out_vec[index] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown out_vec[%0d] = %b", index, out_vec[index]);
      end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
