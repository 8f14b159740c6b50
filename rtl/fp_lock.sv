module fp_lock
  import fp_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       pwin,
  input  logic [3:0] delta,
  output logic       locked,
  output logic       lose
);

  logic [5:0] timer;
  logic [7:0] total;
  logic [6:0] quiet;
  logic [3:0] outside;
  logic       exact;
  logic [8:0] sum;
  logic       window_end;
  logic       window_exact;

  assign sum = {1'b0, total} + {5'd0, delta};
  assign window_end = timer == 6'(COUNT_CYCLES - 1);
  assign window_exact = sum == {1'b0, TARGET};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer <= '0;
      total <= '0;
      quiet <= '0;
      outside <= '0;
      exact <= 1'b0;
      locked <= 1'b0;
      lose <= 1'b0;
    end else if (!active) begin
      timer <= '0;
      total <= '0;
      quiet <= '0;
      outside <= '0;
      exact <= 1'b0;
      locked <= 1'b0;
      lose <= 1'b0;
    end else begin
      lose <= 1'b0;

      // fb count and pwin cycles per window
      timer <= timer + 6'd1;
      total <= window_end ? '0 : (sum[8] ? 8'hff : sum[7:0]);
      if (window_end) outside <= '0;
      else if (pwin && outside != 4'(LOSS_PWIN)) outside <= outside + 4'd1;
      if (window_end) exact <= window_exact;

      // cycles in a row inside the phase window
      if (pwin) quiet <= '0;
      else if (quiet != 7'(LOCK_CYCLES)) quiet <= quiet + 7'd1;

      if (!locked)
        locked <= quiet == 7'(LOCK_CYCLES) && exact;
      else if ((window_end && !window_exact) || (pwin && outside == 4'(LOSS_PWIN - 1))) begin
        locked <= 1'b0;
        lose <= 1'b1;
      end
    end

endmodule
