// -----------------------------------------------------------------------------
// regs.sv    host registers, mode decode and range checks
// -----------------------------------------------------------------------------

module regs (
  input  logic        ref_clock,
  input  logic        reset,
  input  logic        host_write,
  input  logic [4:0]  host_address,
  input  logic [23:0] host_data,
  input  logic [5:0]  trim_src_in_use,
  input  logic [5:0]  trim_snk_in_use,
  input  logic [8:0]  status,
  output logic [1:0]  mode,
  output logic        start,
  output logic        trim_hold,
  output logic [4:0]  n_int,
  output logic [23:0] frac,
  output logic        band_override,
  output logic [3:0]  band_manual,
  output logic [63:0] icp_table,
  output logic        trim_src_load,
  output logic        trim_snk_load,
  output logic [5:0]  trim_preset,
  output logic        restart,
  output logic        start_rise,
  output logic        range_error,
  output logic [23:0] host_read
);

  // Icarus takes no array parameter, so its builds include a flat copy of
  // the same table written by benches/reset/icp_table_flat.py.
`ifdef __ICARUS__
  `include "icp_table_flat.svh"
  function automatic logic [3:0] icp_reset(input logic [3:0] band);
    return ICP_TABLE_FLAT[4 * band +: 4];
  endfunction
`else
  `include "icp_table.svh"
  function automatic logic [3:0] icp_reset(input logic [3:0] band);
    return ICP_TABLE[band];
  endfunction
`endif

  localparam logic [4:0] ADDRESS_CTRL     = 5'd0;
  localparam logic [4:0] ADDRESS_N_INT    = 5'd1;
  localparam logic [4:0] ADDRESS_FRAC     = 5'd2;
  localparam logic [4:0] ADDRESS_TRIM_SRC = 5'd3;
  localparam logic [4:0] ADDRESS_TRIM_SNK = 5'd4;
  localparam logic [4:0] ADDRESS_BAND     = 5'd5;
  localparam logic [4:0] ADDRESS_STATUS   = 5'd6;

  localparam logic [4:0] N_INT_LOW  = 5'd16;
  localparam logic [4:0] N_INT_HIGH = 5'd20;

  // ---------------------------------------------------------------------------
  // Write decode and range checks
  // ---------------------------------------------------------------------------

  logic [3:0] ctrl;
  logic       table_write;
  logic       accepted;
  logic       refused;

  assign table_write = host_address[4];

  // A bit set above a register's width is refused like a value out of range.
  logic       clear_above_4;
  logic       clear_above_5;
  logic       clear_above_6;
  logic [4:0] data_n_int;
  logic [1:0] data_mode;
  logic       frac_nonzero;
  logic       data_nonzero;
  logic       n_int_in_range;

  assign clear_above_4  = host_data[23:4] == '0;
  assign clear_above_5  = host_data[23:5] == '0;
  assign clear_above_6  = host_data[23:6] == '0;
  assign data_n_int     = host_data[4:0];
  assign data_mode      = host_data[1:0];
  assign frac_nonzero   = frac != '0;
  assign data_nonzero   = host_data != '0;
  assign n_int_in_range = data_n_int >= N_INT_LOW && data_n_int <= N_INT_HIGH
                       && !(data_n_int == N_INT_HIGH && frac_nonzero);

  always_comb begin
    accepted = 1'b0;
    if (table_write)
      accepted = clear_above_4;
    else
      case (host_address)
        ADDRESS_CTRL:     accepted = clear_above_4 && data_mode != 2'd3;
        ADDRESS_N_INT:    accepted = clear_above_5 && n_int_in_range;
        ADDRESS_FRAC:     accepted = !(n_int == N_INT_HIGH && data_nonzero);
        ADDRESS_TRIM_SRC,
        ADDRESS_TRIM_SNK: accepted = clear_above_6;
        ADDRESS_BAND:     accepted = clear_above_5;
        default:          accepted = 1'b0;
      endcase
  end

  assign refused = host_write && !accepted;

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  logic write_ctrl;

  assign write_ctrl = host_write && accepted && !table_write && host_address == ADDRESS_CTRL;

  always_ff @(posedge ref_clock or posedge reset) begin
    if (reset) begin
      ctrl          <= 4'd0;
      n_int         <= 5'd19;
      frac          <= 24'd0;
      band_override <= 1'b0;
      band_manual   <= 4'd0;
      restart       <= 1'b0;
      start_rise    <= 1'b0;
      range_error   <= 1'b0;
      trim_src_load <= 1'b0;
      trim_snk_load <= 1'b0;
      trim_preset   <= 6'd32;
      for (int band = 0; band < 16; band++)
        icp_table[4 * band +: 4] <= icp_reset(4'(band));
    end else begin
      restart       <= 1'b0;
      start_rise    <= 1'b0;
      trim_src_load <= 1'b0;
      trim_snk_load <= 1'b0;

      if (host_write && accepted) begin
        if (table_write)
          icp_table[4 * host_address[3:0] +: 4] <= host_data[3:0];
        else
          case (host_address)
            ADDRESS_CTRL: begin
              ctrl       <= host_data[3:0];
              restart    <= host_data[1:0] != ctrl[1:0];
              start_rise <= host_data[2] && !ctrl[2];
            end
            ADDRESS_N_INT: begin
              n_int   <= host_data[4:0];
              restart <= 1'b1;
            end
            ADDRESS_FRAC: begin
              frac    <= host_data;
              restart <= 1'b1;
            end
            ADDRESS_TRIM_SRC: begin
              trim_preset   <= host_data[5:0];
              trim_src_load <= 1'b1;
            end
            ADDRESS_TRIM_SNK: begin
              trim_preset   <= host_data[5:0];
              trim_snk_load <= 1'b1;
            end
            ADDRESS_BAND: begin
              band_override <= host_data[4];
              band_manual   <= host_data[3:0];
            end
            default: ;
          endcase
      end

      // Sticky until the next start.
      if (refused)
        range_error <= 1'b1;
      else if (write_ctrl && host_data[2] && !ctrl[2])
        range_error <= 1'b0;
    end
  end

  assign mode      = ctrl[1:0];
  assign start     = ctrl[2];
  assign trim_hold = ctrl[3];

  // ---------------------------------------------------------------------------
  // Read port
  // ---------------------------------------------------------------------------

  always_ff @(posedge ref_clock or posedge reset) begin
    if (reset)
      host_read <= '0;
    else if (host_address[4])
      host_read <= 24'(icp_table[4 * host_address[3:0] +: 4]);
    else
      case (host_address)
        ADDRESS_CTRL:     host_read <= 24'(ctrl);
        ADDRESS_N_INT:    host_read <= 24'(n_int);
        ADDRESS_FRAC:     host_read <= frac;
        ADDRESS_TRIM_SRC: host_read <= 24'(trim_src_in_use);
        ADDRESS_TRIM_SNK: host_read <= 24'(trim_snk_in_use);
        ADDRESS_BAND:     host_read <= 24'({band_override, band_manual});
        ADDRESS_STATUS:   host_read <= 24'(status);
        default:          host_read <= '0;
      endcase
  end

endmodule
