module fp_fbcount (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb_rst_n,
  input  logic       fb,
  output logic [3:0] delta
);

  logic [3:0] gray;
  logic [3:0] first;
  logic [3:0] second;
  logic [3:0] previous;
  logic [3:0] binary;

  function automatic logic [3:0] to_binary(input logic [3:0] code);
    logic [3:0] value;
    value[3] = code[3];
    for (int bit_index = 2; bit_index >= 0; bit_index--)
      value[bit_index] = value[bit_index + 1] ^ code[bit_index];
    return value;
  endfunction

  // gray counter on fb
  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) gray <= '0;
    else gray <= (to_binary(gray) + 4'd1) ^ ((to_binary(gray) + 4'd1) >> 1);

  // sampled on the falling edge, half a period away from the edges at lock
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= '0;
      second <= '0;
    end else begin
      first <= gray;
      second <= first;
    end

  assign binary = to_binary(second);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      delta <= '0;
    end else begin
      previous <= binary;
      delta <= binary - previous;
    end

endmodule
