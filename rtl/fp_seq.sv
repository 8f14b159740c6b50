module fp_seq
  import fp_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       restart,
  input  logic       relock_en,
  input  logic       trim_ovr_en,

  input  logic [1:0] tap,
  input  logic       search_fast,
  input  logic       search_edge,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       locked,
  input  logic       lose,
  input  logic       duty_done,

  output state_t     state,
  output logic       en,
  output logic       bias_fast,
  output logic       pre,
  output logic [1:0] pre_sel,
  output logic       pump_en,
  output logic       search_load,
  output logic       search_run,
  output logic       closed,
  output logic       duty_run,
  output logic       cal_fail
);

  logic [9:0] timer;
  logic       trimmed;
  logic       relock;

  assign closed = state == WAIT_LOCK || state == TRIM || state == READY;
  assign search_load = state == IDLE || state == BIAS;
  assign search_run = state == SEARCH || state == EDGE;
  assign duty_run = closed && !trim_ovr_en;
  assign trimmed = trim_ovr_en || duty_done;
  assign relock = lose && relock_en;

  // core controls per state
  always_comb begin
    en = state != IDLE;
    bias_fast = state == BIAS || (search_run && search_fast);
    pre = en && !closed;
    pre_sel = search_run || closed ? tap : TAP_MID;
    pump_en = closed;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      cal_fail <= 1'b0;
    end else if (restart) begin
      state <= BIAS;
      timer <= '0;
      cal_fail <= 1'b0;
    end else if (!start)
      state <= IDLE;
    else begin
      timer <= timer + 10'd1;
      case (state)
        IDLE: begin
          state <= BIAS;
          timer <= '0;
        end

        BIAS: begin
          cal_fail <= 1'b0;
          if (timer == 10'(BIAS_CYCLES - 1)) state <= SEARCH;
        end

        SEARCH, EDGE:
          if (search_done) begin
            if (search_fail) state <= FAIL;
            else state <= WAIT_LOCK;
            cal_fail <= search_fail;
            timer <= '0;
          end else if (search_edge)
            state <= EDGE;

        WAIT_LOCK:
          if (locked && trimmed) state <= READY;
          else if (locked) state <= TRIM;
          else if (timer == 10'(LOCK_TIMEOUT - 1)) begin
            state <= FAIL;
            cal_fail <= 1'b1;
          end

        TRIM:
          if (relock) begin
            state <= BIAS;
            timer <= '0;
          end else if (trimmed)
            state <= READY;

        READY:
          if (relock) begin
            state <= BIAS;
            timer <= '0;
          end

        default: ;
      endcase
    end

endmodule
