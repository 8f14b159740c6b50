module fp_ctrl
  import fp_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fb,
  input  logic        pwin,
  input  logic        dcmp_i,
  input  logic        dcmp_q,

  input  logic        bus_en,
  input  logic        bus_we,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        bus_err,

  output logic        en,
  output logic        bias_fast,
  output logic [2:0]  band,
  output logic [3:0]  icp,
  output logic [1:0]  div_sel,
  output logic        pre,
  output logic [1:0]  pre_sel,
  output logic        pump_en,
  output logic [5:0]  trim_i,
  output logic [5:0]  trim_q,
  output logic        cmp_clk,
  output logic        chop,

  output logic        locked,
  output logic        lost,
  output logic        cal_fail,
  output logic        duty_fail,
  output logic        ready,
  output logic [3:0]  state
);

  logic [1:0]  reset_chain;
  logic        reset_n;

  logic        start;
  logic        restart;
  logic        band_ovr_en;
  logic [2:0]  band_ovr;
  logic        trim_ovr_en;
  logic        relock_en;
  logic [15:0] icp_lo;
  logic [15:0] icp_hi;
  logic [5:0]  trim_start_i;
  logic [5:0]  trim_start_q;

  logic [3:0]  delta;
  logic [2:0]  search_band;
  logic [1:0]  search_tap;
  logic        search_fast;
  logic        search_edge;
  logic        search_done;
  logic        search_fail;
  logic [7:0]  search_count;
  logic        search_load;
  logic        search_run;

  logic        lose;
  logic        closed;
  logic        duty_run;
  logic        duty_done;
  logic        duty_failed;

  state_t      next_state;
  logic        next_en;
  logic        next_bias_fast;
  logic        next_pre;
  logic [1:0]  next_pre_sel;
  logic        next_pump_en;
  logic [31:0] icp_table;

  // reset released on clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_chain <= '0;
    else reset_chain <= {reset_chain[0], 1'b1};

  assign reset_n = reset_chain[1];

  fp_regs regs (
    .clk, .rst_n(reset_n),
    .bus_en, .bus_we, .bus_addr, .bus_wdata, .bus_rdata, .bus_err,
    .state, .locked, .lose, .cal_fail, .duty_fail, .band, .trim_i, .trim_q, .count(search_count),
    .mode(div_sel), .start, .band_ovr_en, .band_ovr, .trim_ovr_en, .relock_en,
    .icp_lo, .icp_hi, .trim_start_i, .trim_start_q, .restart, .lost
  );

  fp_fbcount fbcount (
    .clk, .rst_n(reset_n), .fb_rst_n(rst_n), .fb, .delta
  );

  fp_band search (
    .clk, .rst_n(reset_n), .load(search_load), .run(search_run),
    .band_ovr_en, .band_ovr, .delta,
    .band(search_band), .tap(search_tap), .fast(search_fast), .edge_step(search_edge),
    .done(search_done), .fail(search_fail), .count(search_count)
  );

  fp_lock detector (
    .clk, .rst_n(reset_n), .active(closed), .pwin, .delta, .locked, .lose
  );

  fp_duty duty (
    .clk, .rst_n(reset_n), .run(duty_run),
    .start_i(trim_start_i), .start_q(trim_start_q), .dcmp_i, .dcmp_q,
    .trim_i, .trim_q, .cmp_clk, .chop, .done(duty_done), .fail(duty_failed)
  );

  fp_seq sequencer (
    .clk, .rst_n(reset_n), .start, .restart, .relock_en, .trim_ovr_en,
    .tap(search_tap), .search_fast, .search_edge, .search_done, .search_fail,
    .locked, .lose, .duty_done,
    .state(next_state), .en(next_en), .bias_fast(next_bias_fast), .pre(next_pre),
    .pre_sel(next_pre_sel), .pump_en(next_pump_en),
    .search_load, .search_run, .closed, .duty_run, .cal_fail
  );

  // core controls leave through flops, so no decode glitch reaches the core
  assign icp_table = {icp_hi, icp_lo};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      ready <= 1'b0;
      en <= 1'b0;
      bias_fast <= 1'b0;
      band <= FIRST_BAND;
      icp <= ICP_RESET[4 * FIRST_BAND +: 4];
      pre <= 1'b0;
      pre_sel <= TAP_MID;
      pump_en <= 1'b0;
      duty_fail <= 1'b0;
    end else begin
      state <= next_state;
      ready <= next_state == READY;
      en <= next_en;
      bias_fast <= next_bias_fast;
      band <= search_band;
      icp <= icp_table[4 * search_band +: 4];
      pre <= next_pre;
      pre_sel <= next_pre_sel;
      pump_en <= next_pump_en;
      duty_fail <= duty_failed;
    end

endmodule
