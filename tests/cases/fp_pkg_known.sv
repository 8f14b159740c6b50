package fp_pkg;

  /* a block comment with ICP_CODE in it is skipped */
  // pump code per ring band (band 0 first)
  localparam logic [3:0] ICP_CODE [8] = '{
    4'd0, 4'd1, 4'h2, 4'b0011,
    4'd9, 4'hA, 4'd14, 15
  };

endpackage
