module fp_band
  import fp_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       run,
  input  logic       band_ovr_en,
  input  logic [2:0] band_ovr,
  input  logic [3:0] delta,
  output logic [2:0] band,
  output logic [1:0] tap,
  output logic       fast,
  output logic       edge_step,
  output logic       done,
  output logic       fail,
  output logic [7:0] count
);

  typedef enum logic [2:0] {FAST, WAIT, COUNT, EVAL, DONE} phase_t;

  localparam logic [2:0] CONFIRM = 3'd3;
  localparam logic [2:0] EDGE_COUNT = 3'd4;

  phase_t      phase;
  logic [8:0]  timer;
  logic [2:0]  stage;
  logic        settling;
  logic        override;
  logic [7:0]  total;
  logic [7:0]  counts [8];
  logic [7:0]  seen;
  logic [7:0]  under;

  logic [7:0]  current;
  logic [7:0]  known;
  logic [7:0]  known_under;
  logic        below_valid;
  logic [2:0]  below;
  logic        above_valid;
  logic [2:0]  above;
  logic [7:0]  below_count;
  logic [7:0]  above_count;
  logic        confirm;
  logic [2:0]  chosen;
  logic [7:0]  chosen_count;
  logic        at_edge;
  logic [8:0]  sum;

  function automatic logic [7:0] distance(input logic [7:0] reading);
    return reading > TARGET ? reading - TARGET : TARGET - reading;
  endfunction

  function automatic logic [1:0] tap_for(input logic [7:0] reading);
    if (reading < TAP_LOW_BELOW) return TAP_HIGH;
    if (reading > TAP_HIGH_ABOVE) return TAP_LOW;
    return TAP_MID;
  endfunction

  // counts so far, with the one just taken
  always_comb begin
    current = 8'd1 << band;
    known = seen | current;
    known_under = (under & ~current) | (total <= TARGET ? current : 8'd0);

    below_valid = |known_under;
    below = '0;
    for (int index = 0; index < 8; index++)
      if (known_under[index]) below = 3'(index);
    above_valid = !below_valid || below != 3'd7;
    above = below_valid ? below + 3'd1 : 3'd0;
    below_count = below == band ? total : counts[below];
    above_count = above == band ? total : counts[above];
    confirm = stage != CONFIRM && above_valid && !known[above];

    if (!below_valid || (above_valid && known[above] && distance(above_count) < distance(below_count))) begin
      chosen = above;
      chosen_count = above_count;
    end else begin
      chosen = below;
      chosen_count = below_count;
    end
    at_edge = (chosen == 3'd7 && chosen_count < TARGET) || (chosen == 3'd0 && chosen_count > TARGET);
  end

  assign sum = {1'b0, total} + {5'd0, delta};
  assign fast = run && phase == FAST;
  assign edge_step = stage == EDGE_COUNT;
  assign done = phase == DONE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= FAST;
      timer <= '0;
      stage <= '0;
      settling <= 1'b0;
      override <= 1'b0;
      band <= FIRST_BAND;
      tap <= TAP_MID;
      total <= '0;
      seen <= '0;
      under <= '0;
      for (int index = 0; index < 8; index++) counts[index] <= '0;
      fail <= 1'b0;
      count <= '0;
    end else if (load) begin
      phase <= FAST;
      timer <= '0;
      stage <= '0;
      settling <= 1'b0;
      override <= band_ovr_en;
      band <= band_ovr_en ? band_ovr : FIRST_BAND;
      tap <= TAP_MID;
      seen <= '0;
      under <= '0;
      fail <= 1'b0;
    end else if (run)
      case (phase)
        FAST: begin
          timer <= timer + 9'd1;
          if (timer == 9'(STEP_FAST - 1)) begin
            phase <= WAIT;
            timer <= '0;
          end
        end

        WAIT: begin
          timer <= timer + 9'd1;
          if (timer == (edge_step ? 9'(TAP_WAIT - 1) : 9'(STEP_WAIT - 1))) begin
            if (settling) phase <= DONE;
            else phase <= COUNT;
            timer <= '0;
            total <= '0;
          end
        end

        COUNT: begin
          timer <= timer + 9'd1;
          total <= sum[8] ? 8'hff : sum[7:0];
          if (timer == 9'(COUNT_CYCLES - 1)) phase <= EVAL;
        end

        EVAL: begin
          counts[band] <= total;
          seen[band] <= 1'b1;
          under[band] <= total <= TARGET;
          count <= total;
          timer <= '0;
          phase <= FAST;

          // one count of the override band picks the tap
          if (override) begin
            if (tap_for(total) != tap) begin
              tap <= tap_for(total);
              settling <= 1'b1;
            end else
              phase <= DONE;

          // binary steps of two, then one
          end else if (stage < 3'd2) begin
            stage <= stage + 3'd1;
            if (total < TARGET) band <= band + (stage == 3'd0 ? 3'd2 : 3'd1);
            else band <= band - (stage == 3'd0 ? 3'd2 : 3'd1);

          // the one neighbour without a count
          end else if (stage < EDGE_COUNT && confirm) begin
            stage <= CONFIRM;
            band <= above;

          // count band 0 or 7 again at the edge of the window
          end else if (stage < EDGE_COUNT && at_edge) begin
            stage <= EDGE_COUNT;
            band <= chosen;
            tap <= chosen == 3'd7 ? TAP_HIGH : TAP_LOW;

          end else if (stage < EDGE_COUNT) begin
            if (chosen != band || tap_for(chosen_count) != tap) begin
              band <= chosen;
              tap <= tap_for(chosen_count);
              settling <= 1'b1;
            end else
              phase <= DONE;

          end else begin
            fail <= (band == 3'd7 && total < TARGET) || (band == 3'd0 && total > TARGET);
            phase <= DONE;
          end
        end

        default: ;
      endcase

endmodule
