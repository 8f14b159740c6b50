package fp_pkg;

  // pump code per ring band (band 0 first), the reset value of ICP_LO and ICP_HI
  localparam logic [3:0] ICP_CODE [8] = '{4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd3, 4'd4, 4'd4};

endpackage
