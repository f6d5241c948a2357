// -----------------------------------------------------------------------------
// icp_table.svh    reset pump code of each band
// -----------------------------------------------------------------------------
// Written by tools/icp_table.py from tests/cases/icp_table/vco_tt.toml.

localparam logic [3:0] ICP_TABLE [16] = '{
  4'd5, 4'd5, 4'd6, 4'd7, 4'd5, 4'd5, 4'd6, 4'd7,
  4'd5, 4'd6, 4'd7, 4'd8, 4'd5, 4'd6, 4'd7, 4'd8
};
