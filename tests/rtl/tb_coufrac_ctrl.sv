// -----------------------------------------------------------------------------
// tb_coufrac_ctrl.sv    registers and sequencer around a stub loop
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_coufrac_ctrl;

  localparam real PERIOD = 25.0;

  // Band 9 of the reset table, from the flat copy that Icarus builds include
  `include "icp_table_flat.svh"

  // ---------------------------------------------------------------------------
  // Stub loop
  // ---------------------------------------------------------------------------

  // Band b runs at 500 MHz * 1.07^b at vmid, so 760 MHz (N = 19) lies
  // between bands 6 (750 MHz) and 7 (803 MHz), nearer band 6. In locked
  // mode fb follows ref by 1 ns outside BAND and the early bit is the sign
  // of the predicted error. In free mode fb runs at its band's frequency
  // scaled by skew.
  logic         ref_clock = 1'b0;
  logic         fb_free   = 1'b0;
  logic         fb_locked;
  logic         fb;
  logic         early     = 1'b0;
  logic         reset     = 1'b1;
  logic         host_write = 1'b0;
  logic [4:0]   host_address = '0;
  logic [23:0]  host_data = '0;
  logic [109:0] out_vec;
  bit           locked_mode = 1'b1;
  bit           invert_early = 1'b0;
  real          skew = 1.0;

  always #(PERIOD / 2) ref_clock = !ref_clock;
  assign #1 fb_locked = ref_clock;
  assign fb = (locked_mode && !out_vec[76]) ? fb_locked : fb_free;

  always begin
    real f_band;
    f_band = 500.0 * (1.07 ** out_vec[70:67]) * skew;
    if (!out_vec[75]) begin
      #(PERIOD);
    end else begin
      #(PERIOD * 760.0 / f_band / 2) fb_free = 1'b1;
      #(PERIOD * 760.0 / f_band / 2) fb_free = 1'b0;
    end
  end

  always @(posedge ref_clock) begin
    #0.5;
    if (logic_under_test.state == 3'd5)
      early <= (logic_under_test.d - 27'sd8388608 < 0) ^ invert_early;
    else
      early <= (logic_under_test.d < 0) ^ invert_early;
  end

  coufrac_ctrl logic_under_test (
    .in_vec  ({host_data, host_address, host_write, reset, early, fb, ref_clock}),
    .out_vec (out_vec)
  );

  wire [2:0]  state  = out_vec[108:106];
  wire [7:0]  status = out_vec[108:101];
  wire [23:0] readback = out_vec[100:77];
  wire [3:0]  band   = out_vec[70:67];
  wire [4:0]  ratio  = out_vec[4:0];

  // ---------------------------------------------------------------------------
  // Bookkeeping
  // ---------------------------------------------------------------------------

  int passed = 0;
  int failed = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s: %s", name, detail);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  task automatic write(input int address, input int data);
    @(negedge ref_clock);
    host_write   = 1'b1;
    host_address = 5'(address);
    host_data    = 24'(data);
    @(negedge ref_clock);
    host_write = 1'b0;
  endtask

  task automatic read(input int address, output int data);
    @(negedge ref_clock);
    host_address = 5'(address);
    @(negedge ref_clock);
    data = readback;
  endtask

  // Reference cycles until state reaches target, -1 after limit.
  task automatic wait_state(input int target, input int limit, output int taken);
    taken = -1;
    for (int cycle = 1; cycle <= limit; cycle++) begin
      @(posedge ref_clock);
      #2;
      if (state == 3'(target)) begin
        taken = cycle;
        break;
      end
    end
  endtask

  task automatic wait_lock(input int limit, output int taken);
    taken = -1;
    for (int cycle = 1; cycle <= limit; cycle++) begin
      @(posedge ref_clock);
      #2;
      if (status[0]) begin
        taken = cycle;
        break;
      end
    end
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  int value;
  int taken;
  int total;
  int refused_ok;
  int dither_ones;

  initial begin
    repeat (3) @(posedge ref_clock);
    reset = 1'b0;
    repeat (3) @(posedge ref_clock);

    // Reset values
    read(1, value);
    check("n_int resets to 19", value == 19, $sformatf("%0d", value));
    read(3, value);
    check("trim_src resets to 32", value == 32, $sformatf("%0d", value));
    read(16 + 9, value);
    check("icp_table resets from the table", value == ICP_TABLE_FLAT[4 * 9 +: 4],
          $sformatf("%0d, table %0d", value, ICP_TABLE_FLAT[4 * 9 +: 4]));
    check("idle after reset, en low", state == 0 && !out_vec[75], $sformatf("state %0d", state));

    // Refusals keep the setting and flag it
    refused_ok = 1;
    for (int index = 0; index < 8; index++) begin
      int address;
      int data;
      int register_address;
      int expected;
      case (index)
        0: begin address = 1; data = 15;  register_address = 1; expected = 19; end
        1: begin address = 1; data = 21;  register_address = 1; expected = 19; end
        2: begin address = 1; data = 51;  register_address = 1; expected = 19; end
        3: begin address = 0; data = 3;   register_address = 0; expected = 0;  end
        4: begin address = 0; data = 16;  register_address = 0; expected = 0;  end
        5: begin address = 3; data = 64;  register_address = 3; expected = 32; end
        6: begin address = 6; data = 1;   register_address = 6; expected = -1; end
        default: begin address = 7; data = 1; register_address = 7; expected = 0; end
      endcase
      write(0, 4);       // a start clears the range error
      write(0, 0);
      write(address, data);
      @(posedge ref_clock);
      #2;
      read(register_address, value);
      if (!status[3] || (expected >= 0 && value != expected)) begin
        refused_ok = 0;
        $display("  refusal %0d: status %b, read %0d", index, status, value);
      end
    end
    check("bad writes refused, flagged and setting kept", refused_ok == 1, "eight cases");

    write(0, 4);
    write(0, 0);
    check("start clears the range error", !status[3], $sformatf("status %b", status));
    write(1, 20);
    write(2, 5);
    read(2, value);
    check("frac nonzero refused at n_int 20", value == 0 && status[3], $sformatf("frac %0d", value));
    write(0, 4);
    write(0, 0);
    write(1, 19);
    write(2, 16384);
    read(2, value);
    check("frac accepted at n_int 19", value == 16384 && !status[3], $sformatf("frac %0d", value));
    write(1, 20);
    read(1, value);
    check("n_int 20 refused with frac nonzero", value == 19 && status[3], $sformatf("n_int %0d", value));
    write(16 + 3, 11);
    read(16 + 3, value);
    check("icp_table entry written", value == 11, $sformatf("%0d", value));
    write(16 + 3, 8);

    // Start in cancelled mode at 19 + 1/1024
    write(0, 4 + 2);
    wait_state(1, 5, taken);
    check("start enters BIAS with en high", taken > 0 && out_vec[75], $sformatf("after %0d", taken));
    wait_state(2, 60, taken);
    check("BIAS lasts 40 cycles", taken >= 39 && taken <= 41, $sformatf("%0d cycles", taken));
    check("hold high in BAND", out_vec[76], "");
    total = taken;
    wait_state(3, 600, taken);
    check("band search ends in INTEGER at band 6", taken > 0 && band == 6 && !out_vec[76],
          $sformatf("%0d cycles, band %0d", taken, band));
    total += taken;
    wait_state(4, 400, taken);
    check("INTEGER locks and moves to FRACTION", taken >= 64, $sformatf("%0d cycles", taken));
    total += taken;
    wait_state(5, 400, taken);
    check("FRACTION locks and moves to CANCEL", taken >= 64, $sformatf("%0d cycles", taken));
    total += taken;
    wait_lock(400, taken);
    total += taken;
    check("CANCEL locks", taken > 0 && status[0] && state == 5,
          $sformatf("%0d cycles, %0d from start (%.1f us)", taken, total, total * 0.025));
    check("DAC enabled in CANCEL", out_vec[6], "");
    dither_ones = 0;
    // D_mash first comes near 1/2 about 500 cycles after the modulator
    // starts, and the dither waits for that.
    repeat (600) @(posedge ref_clock);
    repeat (1000) begin
      @(posedge ref_clock);
      dither_ones += out_vec[109];
    end
    check("dither runs in CANCEL at 19 + 1/1024", dither_ones > 400 && dither_ones < 600,
          $sformatf("%0d ones in 1000", dither_ones));
    check("lock held for 1600 cycles", status[0] && state == 5 && !status[1], $sformatf("status %b", status));

    // Loss of lock at 1% off
    locked_mode = 1'b0;
    skew = 760.0 / (500.0 * (1.07 ** 6)) * 1.01;
    wait_state(2, 600, taken);
    check("1% frequency error is loss of lock within 300 cycles", taken > 0 && taken <= 300 && status[1],
          $sformatf("%0d cycles, status %b", taken, status));
    locked_mode = 1'b1;
    skew = 1.0;
    wait_lock(1500, taken);
    check("relock after loss", taken > 0, $sformatf("%0d cycles", taken));
    check("loss flag is sticky", status[1], $sformatf("status %b", status));

    // Restart on a change of N
    write(1, 18);
    wait_state(2, 4, taken);
    check("write of n_int restarts from BAND", taken > 0, $sformatf("%0d cycles", taken));
    wait_lock(2000, taken);
    check("relock at 18 + 1/1024", taken > 0, $sformatf("%0d cycles", taken));

    // Time-outs: the stub loop never locks
    locked_mode = 1'b0;
    skew = 0.97;
    write(1, 19);
    wait_state(7, 5000, taken);
    check("third time-out stops with the error flag", taken > 0 && status[4],
          $sformatf("%0d cycles, status %b", taken, status));
    repeat (100) @(posedge ref_clock);
    check("stopped state holds", state == 7, $sformatf("state %0d", state));
    locked_mode = 1'b1;
    skew = 1.0;

    // Manual start with the band override
    write(0, 0);
    write(5, 16 + 9);
    write(3, 40);
    write(0, 4 + 2);
    wait_state(1, 3, taken);
    check("override start runs BIAS first", taken > 0, $sformatf("%0d cycles", taken));
    wait_state(5, 45, taken);
    check("override start then goes to CANCEL, skipping BAND", taken > 0 && band == 9,
          $sformatf("%0d cycles, band %0d", taken, band));
    check("stored trim in use", out_vec[60:55] == 40, $sformatf("ts %0d", out_vec[60:55]));
    wait_lock(400, taken);
    check("override start locks", taken > 0, $sformatf("%0d cycles", taken));

    // Integer mode rounds N
    write(0, 0);
    write(5, 0);
    write(2, 24'h900000);
    write(0, 4);
    wait_state(3, 1000, taken);
    repeat (10) @(posedge ref_clock);
    check("INTEGER uses round(N)", ratio == 20, $sformatf("ratio %0d", ratio));
    wait_lock(400, taken);
    check("integer mode locks and stays in INTEGER", taken > 0 && state == 3,
          $sformatf("%0d cycles", taken));
    check("no dither and no DAC in integer mode", !out_vec[109] && !out_vec[6], "");

    // Early bit against the predicted error
    write(0, 0);
    write(2, 16384);
    invert_early = 1'b1;
    write(0, 4 + 1);
    wait_state(4, 2000, taken);
    check("fractional mode reaches FRACTION", taken > 0, $sformatf("%0d cycles", taken));
    // D stays near 0 for the first few hundred cycles at this word, so lock
    // may come from the counts alone; the first dense block must lose it.
    taken = -1;
    for (int cycle = 1; cycle <= 2000; cycle++) begin
      @(posedge ref_clock);
      if (status[1]) begin
        taken = cycle;
        break;
      end
    end
    check("early bit against the predicted error is loss of lock", taken > 0,
          $sformatf("after %0d cycles, state %0d", taken, state));
    invert_early = 1'b0;

    // Near an integer the counts alone decide
    write(0, 0);
    write(1, 16);
    write(2, 1);
    write(0, 4 + 2);
    wait_state(5, 3000, taken);
    wait_lock(400, taken);
    check("16 + 2^-24 locks in CANCEL on the counts", taken > 0 && state == 5,
          $sformatf("%0d cycles", taken));
    dither_ones = 0;
    repeat (1000) begin
      @(posedge ref_clock);
      dither_ones += out_vec[109];
    end
    check("no dither at 16 + 2^-24", dither_ones == 0, $sformatf("%0d ones", dither_ones));
    check("no trim alarm at 16 + 2^-24", !status[2] && status[0], $sformatf("status %b", status));
    read(6, value);
    check("status reads the trims not valid in bit 8", value[8] == 1'b0 && value[7:0] == status,
          $sformatf("read %h, status %h", value, status));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
