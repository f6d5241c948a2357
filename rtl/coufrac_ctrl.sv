// -----------------------------------------------------------------------------
// coufrac_ctrl.sv    control logic top for co-simulation
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module coufrac_ctrl (
  input  logic [33:0]  in_vec,
  output logic [109:0] out_vec
);

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------

  logic        ref_clock;
  logic        fb;
  logic        early;
  logic        reset;
  logic        host_write;
  logic [4:0]  host_address;
  logic [23:0] host_data;

  assign ref_clock    = in_vec[0];
  assign fb           = in_vec[1];
  assign early        = in_vec[2];
  assign reset        = in_vec[3];
  assign host_write   = in_vec[4];
  assign host_address = in_vec[9:5];
  assign host_data    = in_vec[33:10];

  // ---------------------------------------------------------------------------
  // Reset release, one synchronizer a clock domain
  // ---------------------------------------------------------------------------

  logic [1:0] reset_ref_sync;
  logic [1:0] reset_fall_sync;
  logic [1:0] reset_fb_sync;
  logic       reset_ref;
  logic       reset_fall;
  logic       reset_fb;

  always_ff @(posedge ref_clock or posedge reset)
    if (reset) reset_ref_sync <= 2'b11;
    else       reset_ref_sync <= {reset_ref_sync[0], 1'b0};

  always_ff @(negedge ref_clock or posedge reset)
    if (reset) reset_fall_sync <= 2'b11;
    else       reset_fall_sync <= {reset_fall_sync[0], 1'b0};

  always_ff @(posedge fb or posedge reset)
    if (reset) reset_fb_sync <= 2'b11;
    else       reset_fb_sync <= {reset_fb_sync[0], 1'b0};

  assign reset_ref  = reset_ref_sync[1];
  assign reset_fall = reset_fall_sync[1];
  assign reset_fb   = reset_fb_sync[1];

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  logic [1:0]  mode;
  logic        start;
  logic        trim_hold;
  logic [4:0]  n_int;
  logic [23:0] frac;
  logic        band_override;
  logic [3:0]  band_manual;
  logic [63:0] icp_table;
  logic        trim_src_load;
  logic        trim_snk_load;
  logic [5:0]  trim_preset;
  logic        restart;
  logic        start_rise;
  logic        range_error;
  logic [23:0] host_read;
  logic [5:0]  trim_source;
  logic [5:0]  trim_sink;
  logic [8:0]  status;

  regs registers (
    .ref_clock       (ref_clock),
    .reset           (reset_ref),
    .host_write      (host_write),
    .host_address    (host_address),
    .host_data       (host_data),
    .trim_src_in_use (trim_source),
    .trim_snk_in_use (trim_sink),
    .status          (status),
    .mode            (mode),
    .start           (start),
    .trim_hold       (trim_hold),
    .n_int           (n_int),
    .frac            (frac),
    .band_override   (band_override),
    .band_manual     (band_manual),
    .icp_table       (icp_table),
    .trim_src_load   (trim_src_load),
    .trim_snk_load   (trim_snk_load),
    .trim_preset     (trim_preset),
    .restart         (restart),
    .start_rise      (start_rise),
    .range_error     (range_error),
    .host_read       (host_read)
  );

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  logic [2:0] state;
  logic       en;
  logic       hold;
  logic [3:0] band;
  logic       modulator_en;
  logic       round_n;
  logic       dac_enable;
  logic       lms_enable;
  logic       detect_run;
  logic [1:0] detect_mode;
  logic       band_measure;
  logic       band_long;
  logic       band_done;
  logic [7:0] band_count;
  logic       lock;
  logic       loss;
  logic       locked;
  logic       loss_flag;
  logic       timeout_flag;
  logic       alarm;
  logic       dither_request;
  logic       trims_valid;
  logic       sum_quiet;
  logic       nearby;
  logic       average;
  logic       averaged;
  logic       trims_kept;

  sequencer control (
    .ref_clock     (ref_clock),
    .reset         (reset_ref),
    .mode          (mode),
    .start         (start),
    .start_rise    (start_rise),
    .restart       (restart),
    .band_override (band_override),
    .band_manual   (band_manual),
    .lock          (lock),
    .loss          (loss),
    .band_done     (band_done),
    .band_count    (band_count),
    .trims_valid   (trims_valid),
    .sum_quiet     (sum_quiet),
    .averaged      (averaged),
    .state         (state),
    .en            (en),
    .hold          (hold),
    .band          (band),
    .modulator_en  (modulator_en),
    .round_n       (round_n),
    .dac_enable    (dac_enable),
    .lms_enable    (lms_enable),
    .detect_run    (detect_run),
    .detect_mode   (detect_mode),
    .band_measure  (band_measure),
    .band_long     (band_long),
    .nearby        (nearby),
    .average       (average),
    .trims_kept    (trims_kept),
    .locked        (locked),
    .loss_flag     (loss_flag),
    .timeout_flag  (timeout_flag)
  );

  // The host reads trims valid as status bit 8. The co-simulation vector
  // keeps bits 7 to 0.
  assign status = {trims_valid, state, timeout_flag, range_error, alarm, loss_flag, locked};

  band_search counter (
    .ref_clock   (ref_clock),
    .fb          (fb),
    .reset_ref   (reset_ref),
    .reset_fb    (reset_fb),
    .measure     (band_measure),
    .long_window (band_long),
    .done        (band_done),
    .count       (band_count)
  );

  // ---------------------------------------------------------------------------
  // Modulator setting, handed to the fb domain
  // ---------------------------------------------------------------------------

  // The reference side holds the setting still until the fb side has taken
  // it, so a multi-bit word never crosses while it changes. A stopped fb
  // keeps the old setting, which is harmless because nothing then counts.
  localparam int          SETTING_BITS = 31;
  localparam logic [4:0]  N_AT_RESET   = 5'd19;

  logic [SETTING_BITS-1:0] setting_live;
  logic [SETTING_BITS-1:0] setting_held;
  logic [SETTING_BITS-1:0] setting_fb;
  logic                    request;
  logic [1:0]              acknowledge_sync;
  logic [1:0]              request_sync;
  logic                    acknowledge;
  logic                    dither_en;
  logic [4:0]              n_int_used;
  logic [23:0]             frac_used;
  logic [28:0]             word_nearby;

  // The nearby word is the word plus 2^-10, or less 2^-10 at 20.
  localparam logic [28:0] NEARBY_STEP = 29'd16384;

  assign word_nearby  = (n_int == 5'd20) ? {n_int, frac} - NEARBY_STEP : {n_int, frac} + NEARBY_STEP;
  assign n_int_used   = round_n ? n_int + 5'(frac[23]) : nearby ? word_nearby[28:24] : n_int;
  assign frac_used    = nearby ? word_nearby[23:0] : frac;
  assign dither_en    = dac_enable && dither_request;
  assign setting_live = {n_int_used, frac_used, modulator_en, dither_en};

  always_ff @(posedge ref_clock or posedge reset_ref) begin
    if (reset_ref) begin
      setting_held     <= {N_AT_RESET, 24'd0, 1'b0, 1'b0};
      request          <= 1'b0;
      acknowledge_sync <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (acknowledge_sync[1] == request && setting_live != setting_held) begin
        setting_held <= setting_live;
        request      <= !request;
      end
    end
  end

  always_ff @(posedge fb or posedge reset_fb) begin
    if (reset_fb) begin
      setting_fb   <= {N_AT_RESET, 24'd0, 1'b0, 1'b0};
      request_sync <= '0;
      acknowledge  <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        setting_fb  <= setting_held;
        acknowledge <= request_sync[1];
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Modulator and DAC code
  // ---------------------------------------------------------------------------

  logic        [4:0]  ratio;
  logic signed [26:0] d;
  logic signed [26:0] d_mash;
  logic               p;
  logic signed [6:0]  code;
  logic               sign;
  logic        [47:0] th;
  logic               dac_en;

  mash2 #(
    .RESET_RATIO  (N_AT_RESET)
  ) modulator (
    .fb           (fb),
    .reset        (reset_fb),
    .modulator_en (setting_fb[1]),
    .dither_en    (setting_fb[0]),
    .n_int        (setting_fb[30:26]),
    .frac         (setting_fb[25:2]),
    .ratio        (ratio),
    .d            (d),
    .d_mash       (d_mash),
    .p            (p)
  );

  dac_code requantizer (
    .ref_clock (ref_clock),
    .reset     (reset_fall),
    .enable    (dac_enable),
    .d         (d),
    .code      (code),
    .sign      (sign),
    .th        (th),
    .dac_en    (dac_en)
  );

  // ---------------------------------------------------------------------------
  // Lock detection and trim
  // ---------------------------------------------------------------------------

  lock_detect detector (
    .ref_clock (ref_clock),
    .fb        (fb),
    .reset_ref (reset_fall),
    .reset_fb  (reset_fb),
    .run       (detect_run),
    .mode      (detect_mode),
    .d         (d),
    .early     (early),
    .lock      (lock),
    .loss      (loss)
  );

  lms_trim trim (
    .ref_clock      (ref_clock),
    .reset          (reset_fall),
    .enable         (lms_enable),
    .hold           (trim_hold || trims_kept),
    .clear_alarm    (start_rise),
    .modulator_on   (modulator_en),
    .d_mash         (d_mash),
    .p              (p),
    .dither_on      (dither_en),
    .code           (code),
    .early          (early),
    .load_source    (trim_src_load),
    .load_sink      (trim_snk_load),
    .preset         (trim_preset),
    .average        (average),
    .trim_source    (trim_source),
    .trim_sink      (trim_sink),
    .dither_request (dither_request),
    .trims_valid    (trims_valid),
    .sum_quiet      (sum_quiet),
    .averaged       (averaged),
    .alarm          (alarm)
  );

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  logic [3:0] icp;

  assign icp = icp_table[4 * band +: 4];

  assign out_vec[4:0]     = ratio;
  assign out_vec[5]       = sign;
  assign out_vec[6]       = dac_en;
  assign out_vec[54:7]    = th;
  assign out_vec[60:55]   = trim_source;
  assign out_vec[66:61]   = trim_sink;
  assign out_vec[70:67]   = band;
  assign out_vec[74:71]   = icp;
  assign out_vec[75]      = en;
  assign out_vec[76]      = hold;
  assign out_vec[100:77]  = host_read;
  assign out_vec[108:101] = status[7:0];
  assign out_vec[109]     = p;

endmodule
