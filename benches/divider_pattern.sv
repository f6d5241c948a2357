// -----------------------------------------------------------------------------
// divider_pattern.sv    ratio sequence for the divider bench
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module divider_pattern (
  input  logic       fb,
  output logic [4:0] ratio
);

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // modulator-like walk over 14 to 23, with 14 and 23 back to back in both orders
  localparam int LENGTH = 42;

  logic [4:0] pattern [LENGTH] = '{
    5'd19, 5'd14, 5'd23, 5'd14, 5'd23, 5'd18, 5'd20, 5'd17, 5'd21, 5'd16, 5'd22,
    5'd15, 5'd19, 5'd19, 5'd18, 5'd20, 5'd21, 5'd17, 5'd16, 5'd22, 5'd15, 5'd23,
    5'd14, 5'd19, 5'd20, 5'd18, 5'd17, 5'd21, 5'd22, 5'd16, 5'd15, 5'd19, 5'd18,
    5'd20, 5'd23, 5'd14, 5'd21, 5'd17, 5'd16, 5'd22, 5'd15, 5'd18
  };

  // The new ratio lands 2.5 ns after the fb edge, which is 2 tap cycles at
  // 800 MHz and 2.75 at 1.1 GHz, close to the 3 cycles the logic may take.
  localparam real LATENCY_NS = 2.5;

  // ---------------------------------------------------------------------------
  // Step on every fb edge
  // ---------------------------------------------------------------------------

  int index = 0;

  initial ratio = pattern[0];

  always @(posedge fb) begin
    index = (index + 1) % LENGTH;
    ratio <= #(LATENCY_NS) pattern[index];
  end

endmodule
