// -----------------------------------------------------------------------------
// lock_detect.sv    lock and loss of lock from counts and early bit
// -----------------------------------------------------------------------------

module lock_detect (
  input  logic               ref_clock,
  input  logic               fb,
  input  logic               reset_ref,
  input  logic               reset_fb,
  input  logic               run,
  input  logic        [1:0]  mode,
  input  logic signed [26:0] d,
  input  logic               early,
  output logic               lock,
  output logic               loss
);

  // d carries 24 fractional bits.
  localparam logic signed [26:0] HALF_CYCLE   = 27'sd8388608;
  localparam logic signed [26:0] EIGHTH_CYCLE = 27'sd2097152;

  localparam int WINDOW_CYCLES = 32;
  localparam int FRAME_CYCLES  = 64;
  localparam int FRAME_EDGES   = 16;   // fewer: counts alone
  localparam int BLOCK_EDGES   = 64;
  localparam int LOCK_AGREE    = 60;
  localparam int LOSS_AGREE    = 48;

  // ---------------------------------------------------------------------------
  // fb edge count
  // ---------------------------------------------------------------------------

  // Gray-coded, so the falling ref edge samples it one bit change at a time.
  logic [7:0] fb_binary;
  logic [7:0] fb_gray;

  always_ff @(posedge fb or posedge reset_fb) begin
    if (reset_fb) begin
      fb_binary <= '0;
      fb_gray   <= '0;
    end else begin
      fb_binary <= fb_binary + 8'd1;
      fb_gray   <= (fb_binary + 8'd1) ^ ((fb_binary + 8'd1) >> 1);
    end
  end

  logic [7:0] gray_first;
  logic [7:0] gray_second;
  logic [7:0] fb_count;

  logic [7:0] fb_count_last;

  assign fb_count = gray_second ^ (gray_second >> 1) ^ (gray_second >> 2) ^ (gray_second >> 3)
                  ^ (gray_second >> 4) ^ (gray_second >> 5) ^ (gray_second >> 6)
                  ^ (gray_second >> 7);

  // ---------------------------------------------------------------------------
  // Predicted error of the edge whose early bit is read
  // ---------------------------------------------------------------------------

  // d on a falling edge predicts the next fb edge, so the early bit of this
  // edge pairs with d as taken on the previous falling edge.
  logic signed [26:0] d_last;
  logic signed [26:0] error;
  logic               checked;
  logic               agrees;

  assign error   = (mode == 2'd2) ? d_last - HALF_CYCLE : d_last;
  assign checked = mode != 2'd0 && (error >= EIGHTH_CYCLE || error <= -EIGHTH_CYCLE);
  assign agrees  = early == (error < 0);

  // ---------------------------------------------------------------------------
  // Windows
  // ---------------------------------------------------------------------------

  logic [7:0] fb_at_window;
  logic [7:0] window_fb_edges;
  logic [7:0] drift;
  logic [7:0] drift_at_lock;
  logic [7:0] drift_change;
  logic [5:0] window_cycle;
  logic [5:0] frame_cycle;
  logic       window_end;
  logic       frame_end;
  logic       window_exact;
  logic       window_far;
  logic       drift_far;
  logic       last_window_exact;
  logic       windows_exact;
  logic       counts_good;
  logic       agreement_now;
  logic       hopeless;
  logic       started;

  logic [6:0] frame_edges;
  logic [6:0] block_edges;
  logic [6:0] block_agreements;
  logic       sparse;
  logic       agreement_good;
  logic       block_end;
  logic [6:0] block_total;

  assign window_end      = window_cycle == 6'(WINDOW_CYCLES - 1);
  assign frame_end       = frame_cycle == 6'(FRAME_CYCLES - 1);
  assign window_fb_edges = fb_count - fb_at_window;
  assign window_exact    = window_fb_edges == 8'(WINDOW_CYCLES);
  assign window_far      = window_fb_edges >= 8'(WINDOW_CYCLES + 2)
                        || window_fb_edges <= 8'(WINDOW_CYCLES - 2);
  assign drift_change    = drift - drift_at_lock;
  assign drift_far       = $signed(drift_change) >= 8'sd2 || $signed(drift_change) <= -8'sd2;
  assign block_end       = checked && block_edges == 7'(BLOCK_EDGES - 1);
  assign block_total     = block_agreements + 7'(agrees);

  // Lock is judged on every cycle from the last two windows and the last
  // block, so that neither waits for the other's boundary. Before lock a
  // block that can no longer reach LOCK_AGREE starts again at once.
  assign counts_good   = window_end ? window_exact && last_window_exact : windows_exact;
  assign agreement_now = (block_end && block_total >= 7'(LOCK_AGREE)) || (!block_end && agreement_good);
  assign hopeless      = !lock && checked && !agrees
                      && block_edges - block_agreements >= 7'(BLOCK_EDGES - LOCK_AGREE);

  always_ff @(negedge ref_clock or posedge reset_ref) begin
    if (reset_ref) begin
      gray_first        <= '0;
      gray_second       <= '0;
      d_last            <= '0;
      fb_count_last     <= '0;
      fb_at_window      <= '0;
      drift             <= '0;
      drift_at_lock     <= '0;
      window_cycle      <= '0;
      frame_cycle       <= '0;
      last_window_exact <= 1'b0;
      windows_exact     <= 1'b0;
      started           <= 1'b0;
      frame_edges       <= '0;
      block_edges       <= '0;
      block_agreements  <= '0;
      sparse            <= 1'b0;
      agreement_good    <= 1'b0;
      lock              <= 1'b0;
      loss              <= 1'b0;
    end else begin
      gray_first    <= fb_gray;
      gray_second   <= gray_first;
      d_last        <= d;
      fb_count_last <= fb_count;

      if (!run) begin
        fb_at_window      <= fb_count;
        drift             <= '0;
        drift_at_lock     <= '0;
        window_cycle      <= '0;
        frame_cycle       <= '0;
        last_window_exact <= 1'b0;
        windows_exact     <= 1'b0;
        started           <= 1'b0;
        frame_edges       <= '0;
        block_edges       <= '0;
        block_agreements  <= '0;
        sparse            <= 1'b0;
        agreement_good    <= 1'b0;
        lock              <= 1'b0;
        loss              <= 1'b0;
      end else begin
        started <= 1'b1;

        // Running fb minus ref count, never cleared while running
        if (started)
          drift <= drift + (fb_count - fb_count_last) - 8'd1;

        // Count windows
        window_cycle <= window_end ? '0 : window_cycle + 6'd1;
        if (window_end) begin
          fb_at_window      <= fb_count;
          last_window_exact <= window_exact;
          windows_exact     <= window_exact && last_window_exact;
        end

        // Early bit against the predicted error
        frame_cycle <= frame_end ? '0 : frame_cycle + 6'd1;
        if (frame_end) begin
          sparse      <= frame_edges + 7'(checked) < 7'(FRAME_EDGES);
          frame_edges <= '0;
        end else if (checked) begin
          frame_edges <= frame_edges + 7'd1;
        end

        if (block_end || hopeless) begin
          agreement_good   <= block_end && block_total >= 7'(LOCK_AGREE);
          block_edges      <= '0;
          block_agreements <= '0;
        end else if (checked) begin
          block_edges      <= block_edges + 7'd1;
          block_agreements <= block_total;
        end

        // Lock and loss
        if (!lock) begin
          if (counts_good && (mode == 2'd0 || sparse || agreement_now)) begin
            lock          <= 1'b1;
            drift_at_lock <= drift;
          end
        end else if ((window_end && window_far) || drift_far
                     || (mode != 2'd0 && !sparse && block_end && block_total < 7'(LOSS_AGREE))) begin
          loss <= 1'b1;
        end
      end
    end
  end

endmodule
