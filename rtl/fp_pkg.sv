package fp_pkg;

  // pump code per ring band (band 0 first), the reset value of ICP_LO and ICP_HI
  localparam logic [3:0] ICP_CODE [8] = '{4'd4, 4'd5, 4'd5, 4'd6, 4'd8, 4'd8, 4'd9, 4'd9};

endpackage
