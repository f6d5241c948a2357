localparam logic [3:0] ICP_TABLE [16] = '{
  4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8,
  4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'd8, 4'hF, 4'd8
};
