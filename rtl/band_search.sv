// -----------------------------------------------------------------------------
// band_search.sv    fb edge count over a reference window
// -----------------------------------------------------------------------------

module band_search (
  input  logic       ref_clock,
  input  logic       fb,
  input  logic       reset_ref,
  input  logic       reset_fb,
  input  logic       measure,
  input  logic       long_window,
  output logic       done,
  output logic [7:0] count
);

  // The band moves one cycle before the request arrives, and the window
  // reaches the fb side two fb edges after it opens, so one cycle here
  // gives the four settling cycles from the band change to the count.
  localparam int SETTLE_CYCLES = 1;
  localparam int SHORT_CYCLES  = 32;
  localparam int LONG_CYCLES   = 64;
  localparam int REPLY_CYCLES  = 15;

  // ---------------------------------------------------------------------------
  // Reference side
  // ---------------------------------------------------------------------------

  typedef enum logic [1:0] {IDLE, SETTLE, OPEN, REPLY} phase_t;

  phase_t     phase;
  logic [6:0] cycles;
  logic       window;
  logic [2:0] reply_sync;
  logic       reply_seen;
  logic [7:0] count_fb;
  logic [1:0] window_sync;
  logic       window_fb;
  logic       window_fb_last;
  logic       reply_toggle;

  assign reply_seen = reply_sync[2] != reply_sync[1];

  always_ff @(posedge ref_clock or posedge reset_ref) begin
    if (reset_ref) begin
      phase      <= IDLE;
      cycles     <= '0;
      window     <= 1'b0;
      reply_sync <= '0;
      done       <= 1'b0;
      count      <= '0;
    end else begin
      reply_sync <= {reply_sync[1:0], reply_toggle};
      done       <= 1'b0;

      // A new request restarts a window still in progress.
      if (measure) begin
        phase  <= SETTLE;
        window <= 1'b0;
        cycles <= 7'(SETTLE_CYCLES - 1);
      end else case (phase)
        IDLE: ;
        SETTLE:
          if (cycles == 0) begin
            phase  <= OPEN;
            window <= 1'b1;
            cycles <= long_window ? 7'(LONG_CYCLES - 1) : 7'(SHORT_CYCLES - 1);
          end else begin
            cycles <= cycles - 7'd1;
          end
        OPEN:
          if (cycles == 0) begin
            phase  <= REPLY;
            window <= 1'b0;
            cycles <= 7'(REPLY_CYCLES);
          end else begin
            cycles <= cycles - 7'd1;
          end
        // A stopped fb never answers; the step then reads as a count of 0.
        REPLY:
          if (reply_seen || cycles == 0) begin
            phase <= IDLE;
            done  <= 1'b1;
            count <= reply_seen ? count_fb : 8'd0;
          end else begin
            cycles <= cycles - 7'd1;
          end
        default:
          phase <= IDLE;
      endcase
    end
  end

  // ---------------------------------------------------------------------------
  // fb side
  // ---------------------------------------------------------------------------

  // count_fb is stable from the window's close until the next window opens,
  // so the reference side reads it after the synchronized reply.
  assign window_fb = window_sync[1];

  always_ff @(posedge fb or posedge reset_fb) begin
    if (reset_fb) begin
      window_sync    <= '0;
      window_fb_last <= 1'b0;
      count_fb       <= '0;
      reply_toggle   <= 1'b0;
    end else begin
      window_sync    <= {window_sync[0], window};
      window_fb_last <= window_fb;

      if (window_fb && !window_fb_last)
        count_fb <= 8'd1;
      else if (window_fb)
        count_fb <= count_fb + 8'd1;

      if (!window_fb && window_fb_last)
        reply_toggle <= !reply_toggle;
    end
  end

endmodule
