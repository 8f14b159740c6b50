module fp_duty
  import fp_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic [5:0] start_i,
  input  logic [5:0] start_q,
  input  logic       dcmp_i,
  input  logic       dcmp_q,
  output logic [5:0] trim_i,
  output logic [5:0] trim_q,
  output logic       cmp_clk,
  output logic       chop,
  output logic       done,
  output logic       fail
);

  // one loop per output, index 0 for i and 1 for q
  logic [5:0] start [2];
  logic       high [2];
  logic [5:0] code [2];
  logic [5:0] code_a [2];
  logic [3:0] step [2];
  logic       down [2];
  logic       moved [2];
  logic       turns [2];
  logic [1:0] finished_a;
  logic [1:0] finished;
  logic [1:0] failed;

  logic       reverse [2];
  logic [3:0] next_step [2];
  logic [6:0] next_code [2];
  logic       ends [2];
  logic       at_limit [2];

  logic [$clog2(DUTY_WAIT)-1:0] timer;
  logic [6:0] decisions;
  logic       decide;
  logic       swap;

  assign start[0] = start_i;
  assign start[1] = start_q;
  assign high[0] = dcmp_i;
  assign high[1] = dcmp_q;
  assign trim_i = code[0];
  assign trim_q = code[1];
  assign done = &(finished | failed);
  assign fail = |failed;

  // the decision is taken on the clock edge that ends the cmp_clk pulse
  assign decide = cmp_clk;
  assign swap = !chop && &(finished_a | failed);

  always_comb
    for (int loop = 0; loop < 2; loop++) begin
      reverse[loop] = moved[loop] && high[loop] != down[loop];
      next_step[loop] = reverse[loop] && step[loop] != 4'd1 ? step[loop] >> 1 : step[loop];
      next_code[loop] = high[loop] ? {1'b0, code[loop]} - {3'd0, next_step[loop]}
                                   : {1'b0, code[loop]} + {3'd0, next_step[loop]};
      ends[loop] = reverse[loop] && step[loop] == 4'd1 && turns[loop];
      at_limit[loop] = code[loop] == (high[loop] ? 6'd0 : 6'd63);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      timer <= '0;
      cmp_clk <= 1'b0;
      chop <= 1'b0;
      decisions <= '0;
    end else if (!run) begin
      timer <= '0;
      cmp_clk <= 1'b0;
      chop <= 1'b0;
      decisions <= '0;
    end else begin
      timer <= swap ? '0 : timer + 1'b1;
      cmp_clk <= timer == $bits(timer)'(DUTY_WAIT - 2) && !swap && !done;
      if (swap) begin
        chop <= 1'b1;
        decisions <= '0;
      end else if (decide)
        decisions <= decisions + 7'd1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int loop = 0; loop < 2; loop++) begin
        code[loop] <= TRIM_START;
        code_a[loop] <= '0;
        step[loop] <= TRIM_STEP;
        down[loop] <= 1'b0;
        moved[loop] <= 1'b0;
        turns[loop] <= 1'b0;
      end
      finished_a <= '0;
      finished <= '0;
      failed <= '0;
    end else if (!run) begin
      for (int loop = 0; loop < 2; loop++) begin
        code[loop] <= start[loop];
        step[loop] <= TRIM_STEP;
        moved[loop] <= 1'b0;
        turns[loop] <= 1'b0;
      end
      finished_a <= '0;
      finished <= '0;
      failed <= '0;
    end else
      for (int loop = 0; loop < 2; loop++)

        // phase b starts from the start code once both loops are through phase a
        if (swap && !failed[loop]) begin
          code[loop] <= start[loop];
          step[loop] <= TRIM_STEP;
          moved[loop] <= 1'b0;
          turns[loop] <= 1'b0;

        end else if (decide && !failed[loop] && !(chop ? finished[loop] : finished_a[loop])) begin
          down[loop] <= high[loop];
          moved[loop] <= 1'b1;
          step[loop] <= next_step[loop];
          if (reverse[loop] && step[loop] == 4'd1) turns[loop] <= 1'b1;

          if (ends[loop]) begin
            if (chop) begin
              finished[loop] <= 1'b1;
              code[loop] <= 6'(({1'b0, code_a[loop]} + {1'b0, code[loop]} + 7'd1) >> 1);
            end else begin
              finished_a[loop] <= 1'b1;
              code_a[loop] <= code[loop];
            end

          // a move past either end stops there, and fails when the code is already there
          end else begin
            if (next_code[loop][6]) code[loop] <= high[loop] ? 6'd0 : 6'd63;
            else code[loop] <= next_code[loop][5:0];
            failed[loop] <= (next_code[loop][6] && at_limit[loop])
                            || decisions == 7'(DUTY_TIMEOUT - 1);
          end
        end

endmodule
