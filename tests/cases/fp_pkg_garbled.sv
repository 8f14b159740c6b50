package fp_pkg;

  // pump code per ring band (band 0 first)
  localparam logic [3:0] ICP_CODE [8] = '{4'd2, 4'd2, 4'dX, 4'd3, 4'd4, 4'd3, 4'd6, 4'd7};

endpackage
