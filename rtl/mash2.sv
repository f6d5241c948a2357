// -----------------------------------------------------------------------------
// mash2.sv    MASH 1-1 modulator with dither and phase accumulator
// -----------------------------------------------------------------------------

module mash2 #(
  parameter logic [4:0] RESET_RATIO = 5'd19
) (
  input  logic               fb,
  input  logic               reset,
  input  logic               modulator_en,
  input  logic               dither_en,
  input  logic        [4:0]  n_int,
  input  logic        [23:0] frac,
  output logic        [4:0]  ratio,
  output logic signed [26:0] d,
  output logic signed [26:0] d_mash,
  output logic               p
);

  localparam logic [14:0] LFSR_SEED = 15'h2B6D;

  // ---------------------------------------------------------------------------
  // Accumulators
  // ---------------------------------------------------------------------------

  logic [23:0] first_sum;
  logic [23:0] second_sum;
  logic        second_carry;
  logic [14:0] lfsr;

  logic [24:0] first_total;
  logic [25:0] both_totals;
  logic        second_carry_next;
  logic        dither_next;

  // The second sum is taken with the first in one three-input add, so the
  // two carries (c1 + c2, its top bits) wait on one carry chain, not two.
  assign first_total       = {1'b0, first_sum} + {1'b0, frac};
  assign both_totals       = {2'b00, second_sum} + {2'b00, first_sum} + {2'b00, frac};
  assign second_carry_next = 1'(both_totals[25:24] - 2'(first_total[24]));
  assign dither_next       = dither_en & lfsr[14];

  // ---------------------------------------------------------------------------
  // Ratio offset and phase step
  // ---------------------------------------------------------------------------

  // c1[n] + c2[n] - c2[n-1] + p[n] - p[n-1], from -2 to +3
  logic signed [3:0]  offset;
  logic signed [26:0] d_less_frac;
  logic signed [26:0] d_next;

  assign offset = 4'(both_totals[25:24]) - 4'(second_carry) + 4'(dither_next) - 4'(p);

  // d + offset - frac, with the fraction taken off beside the carry chain
  // and the offset added to the integer bits alone
  assign d_less_frac = d - $signed({3'b000, frac});
  assign d_next      = {d_less_frac[26:24] + offset[2:0], d_less_frac[23:0]};

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  // The ratio and D leave on the same fb edge, so D predicts the edge that
  // this ratio ends. Reset acts without an fb edge, because fb stands still
  // while the ring is parked. RESET_RATIO must equal the n_int that the
  // modulator sees under reset, so that the first fb edge keeps the ratio.
  always_ff @(posedge fb or posedge reset) begin
    if (reset) begin
      first_sum    <= '0;
      second_sum   <= '0;
      second_carry <= 1'b0;
      p            <= 1'b0;
      d            <= '0;
      ratio        <= RESET_RATIO;
    end else if (!modulator_en) begin
      first_sum    <= '0;
      second_sum   <= '0;
      second_carry <= 1'b0;
      p            <= 1'b0;
      d            <= '0;
      ratio        <= n_int;
    end else begin
      first_sum    <= first_total[23:0];
      second_sum   <= both_totals[23:0];
      second_carry <= second_carry_next;
      p            <= dither_next;
      d            <= d_next;
      ratio        <= n_int + 5'(offset);
    end
  end

  // x^15 + x^14 + 1
  always_ff @(posedge fb or posedge reset) begin
    if (reset)
      lfsr <= LFSR_SEED;
    else if (modulator_en && dither_en)
      lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
  end

  assign d_mash = d - $signed({2'b00, p, 24'd0});

endmodule
