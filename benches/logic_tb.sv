`timescale 1ps / 1fs

module logic_tb;
  import fp_pkg::*;

  localparam real PERIOD = 4000.0;
  localparam real WINDOW_PS = PERIOD * COUNT_CYCLES;
  localparam real PWIN_LIMIT = 50.0;

  // closed-loop behaviour of the fb source
  localparam int IDEAL = 0;
  localparam int FIXED = 1;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb = 1'b0;
  logic        pwin = 1'b0;
  logic        dcmp_i = 1'b0;
  logic        dcmp_q = 1'b0;
  logic        bus_en = 1'b0;
  logic        bus_we = 1'b0;
  logic [3:0]  bus_addr = 4'd0;
  logic [15:0] bus_wdata = 16'd0;

  logic [15:0] bus_rdata;
  logic        bus_err;
  logic        en;
  logic        bias_fast;
  logic [2:0]  band;
  logic [3:0]  icp;
  logic [1:0]  div_sel;
  logic        pre;
  logic [1:0]  pre_sel;
  logic        pump_en;
  logic [5:0]  trim_i;
  logic [5:0]  trim_q;
  logic        cmp_clk;
  logic        chop;
  logic        locked;
  logic        lost;
  logic        cal_fail;
  logic        duty_fail;
  logic        ready;
  logic [3:0]  state;

  fp_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int cycle = 0;
  always @(posedge clk) cycle <= cycle + 1;

  // case bookkeeping
  string case_name;
  string first_miss;
  int    misses;
  int    failures = 0;
  int    cases = 0;

  task automatic begin_case(input string name);
    case_name = name;
    first_miss = "";
    misses = 0;
  endtask

  function automatic void expect_that(input bit condition, input string what);
    if (!condition) begin
      if ($test$plusargs("verbose")) $display("  miss %s: %s", case_name, what);
      if (misses == 0) first_miss = what;
      misses++;
    end
  endfunction

  task automatic end_case();
    cases++;
    if (misses == 0) $display("PASS %s", case_name);
    else begin
      failures++;
      if (misses == 1) $display("FAIL %s: %s", case_name, first_miss);
      else $display("FAIL %s: %s (and %0d more)", case_name, first_miss, misses - 1);
    end
  endtask

  // fb source: counts per window at each band and tap, and the closed loop
  int  mid_count [8];
  real tap_gain [3] = '{0.87, 1.0, 1.13};
  int  closed_mode = IDEAL;
  real closed_rate = 64.0;
  real lock_phase = 10.0;
  int  skip_pulses = 0;
  real last_rise = 0.0;

  function automatic int open_count(input int band_index, input int tap_index);
    return $rtoi(mid_count[band_index] * tap_gain[tap_index] + 0.5);
  endfunction

  function automatic bit lockable(input int band_index);
    return open_count(band_index, 0) <= 64 && open_count(band_index, 2) >= 64;
  endfunction

  function automatic int tap_index();
    return pre_sel == 2'd3 ? 2 : int'(pre_sel);
  endfunction

  // fb edges per window, or 0 for an fb in step with clk
  function automatic real fb_rate();
    if (pre || !pump_en) return real'(open_count(int'(band), tap_index()));
    if (closed_mode == FIXED) return closed_rate;
    if (lockable(int'(band))) return 0.0;
    return real'(open_count(int'(band), open_count(int'(band), 2) < 64 ? 2 : 0));
  endfunction

  initial begin
    #1234.567;
    forever begin
      real rate;
      rate = fb_rate();
      if (!en || !rst_n) begin
        fb = 1'b0;
        #(PERIOD);
      end else if (rate == 0.0) begin
        @(posedge clk);
        #(lock_phase);
        if (skip_pulses > 0) skip_pulses--;
        else begin
          fb = 1'b1;
          last_rise = $realtime;
        end
        #(PERIOD / 2);
        fb = 1'b0;
      end else begin
        fb = 1'b1;
        last_rise = $realtime;
        #(WINDOW_PS / rate / 2);
        fb = 1'b0;
        #(WINDOW_PS / rate / 2);
      end
    end
  end

  // phase window flag from the last fb edge, or forced high by a case
  bit force_pwin = 1'b0;

  always @(negedge clk) begin
    real error;
    error = $realtime - last_rise - PERIOD / 2;
    error = error - PERIOD * $floor(error / PERIOD + 0.5);
    pwin <= force_pwin || error > PWIN_LIMIT || error < -PWIN_LIMIT;
  end

  // duty comparators: trip code, offset in codes (+ in chop 0, - in chop 1), and a drift per decision
  real trip [2];
  real offset [2];
  real drift [2];
  int  drift_after [2];
  int  decisions [2];
  int  pulses = 0;
  int  chop_at = -1;
  int  code_a [2];

  function automatic bit decision(input int loop, input int code);
    real level;
    level = trip[loop];
    if (decisions[loop] > drift_after[loop]) level += drift[loop] * (decisions[loop] - drift_after[loop]);
    return real'(code) - level + (chop ? -offset[loop] : offset[loop]) > 0.0;
  endfunction

  always @(posedge cmp_clk) begin
    if ($test$plusargs("trace")) $display("decision %0d chop %0d codes %0d %0d", pulses + 1, chop, trim_i, trim_q);
    pulses++;
    decisions[0]++;
    decisions[1]++;
    dcmp_i <= decision(0, int'(trim_i));
    dcmp_q <= decision(1, int'(trim_q));
  end

  // the codes at the end of chop 0
  always @(negedge clk)
    if (!chop) begin
      code_a[0] = int'(trim_i);
      code_a[1] = int'(trim_q);
    end else if (chop_at < 0)
      chop_at = cycle;

  // search steps seen on the pins: each bias_fast pulse with its band and tap
  int  step_start [16];
  int  step_length [16];
  int  step_band [16];
  int  step_tap [16];
  int  steps = 0;
  int  close_at = -1;
  int  fail_at = -1;
  int  unboosted_moves = 0;
  bit  saw_edge = 1'b0;
  int  seen_band = 4;
  int  seen_tap = 1;
  bit  seen_fast = 1'b0;
  bit  seen_pump = 1'b0;

  always @(negedge clk)
    if (rst_n) begin
      if (bias_fast && !seen_fast && steps < 16) begin
        step_start[steps] = cycle;
        step_length[steps] = 0;
        step_band[steps] = int'(band);
        step_tap[steps] = int'(pre_sel);
        steps++;
      end
      if (bias_fast && steps > 0) step_length[steps - 1]++;
      if ((int'(band) != seen_band || int'(pre_sel) != seen_tap) && !bias_fast
          && (state == SEARCH || state == EDGE || state == WAIT_LOCK))
        unboosted_moves++;
      if (state == EDGE) saw_edge = 1'b1;
      if (pump_en && !seen_pump) close_at = cycle;
      if (state == FAIL && fail_at < 0) fail_at = cycle;
      seen_band = int'(band);
      seen_tap = int'(pre_sel);
      seen_fast = bias_fast;
      seen_pump = pump_en;
    end

  // bus access, strobed for one cycle between falling edges
  task automatic bus_write(input logic [3:0] address, input logic [15:0] data, output logic error);
    @(negedge clk);
    bus_en = 1'b1;
    bus_we = 1'b1;
    bus_addr = address;
    bus_wdata = data;
    @(negedge clk);
    bus_en = 1'b0;
    bus_we = 1'b0;
    error = bus_err;
  endtask

  task automatic bus_read(input logic [3:0] address, output logic [15:0] data, output logic error);
    @(negedge clk);
    bus_en = 1'b1;
    bus_we = 1'b0;
    bus_addr = address;
    @(negedge clk);
    bus_en = 1'b0;
    data = bus_rdata;
    error = bus_err;
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    logic error;
    bus_write(address, data, error);
    expect_that(!error, $sformatf("bus_err on a write of %h to %h", data, address));
  endtask

  function automatic logic [15:0] ctrl_value(input int mode, input bit start, input bit band_ovr_en,
                                             input int band_ovr, input bit trim_ovr_en, input bit relock_en);
    return {7'd0, relock_en, trim_ovr_en, 3'(band_ovr), band_ovr_en, start, 2'(mode)};
  endfunction

  task automatic read_all(output logic [15:0] values [6]);
    logic error;
    for (int address = 0; address < 6; address++) bus_read(4'(address), values[address], error);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_state(input state_t target, input int limit, output bit reached);
    reached = 1'b0;
    for (int index = 0; index < limit && !reached; index++) begin
      @(negedge clk);
      reached = state == target;
    end
  endtask

  task automatic wait_settled(input int limit, output bit reached);
    reached = 1'b0;
    for (int index = 0; index < limit && !reached; index++) begin
      @(negedge clk);
      reached = state == READY || state == FAIL;
    end
  endtask

  // every case starts from a fresh reset with its own models
  task automatic set_bands(input real band_zero, input real ratio);
    for (int index = 0; index < 8; index++) mid_count[index] = $rtoi(band_zero * ratio ** index + 0.5);
  endtask

  task automatic set_trip(input int loop, input real level, input real comparator_offset);
    trip[loop] = level;
    offset[loop] = comparator_offset;
    drift[loop] = 0.0;
    drift_after[loop] = 0;
  endtask

  task automatic restart_models();
    set_bands(36.0, 1.12);
    closed_mode = IDEAL;
    closed_rate = 64.0;
    lock_phase = 10.0;
    skip_pulses = 0;
    force_pwin = 1'b0;
    set_trip(0, 30.3, 0.0);
    set_trip(1, 33.6, 0.0);
  endtask

  task automatic reset_dut();
    rst_n = 1'b0;
    bus_en = 1'b0;
    bus_we = 1'b0;
    cycles(4);
    steps = 0;
    close_at = -1;
    fail_at = -1;
    unboosted_moves = 0;
    saw_edge = 1'b0;
    seen_band = 4;
    seen_tap = 1;
    seen_fast = 1'b0;
    seen_pump = 1'b0;
    pulses = 0;
    chop_at = -1;
    decisions[0] = 0;
    decisions[1] = 0;
    @(negedge clk);
    rst_n = 1'b1;

    // the bus answers once the reset has passed the synchroniser
    cycles(3);
  endtask

  task automatic clear_steps();
    steps = 0;
    close_at = -1;
    fail_at = -1;
    unboosted_moves = 0;
    saw_edge = 1'b0;
    pulses = 0;
    chop_at = -1;
    decisions[0] = 0;
    decisions[1] = 0;
  endtask

  // registers

  task automatic case_reset_values();
    logic [15:0] values [6];
    begin_case("reset_values");
    restart_models();
    reset_dut();
    cycles(3);
    read_all(values);
    expect_that(values[0] == 16'h0106, $sformatf("CTRL reads %h, expected 0106", values[0]));
    expect_that(values[0] == CTRL_RESET, "CTRL differs from the package");
    expect_that(values[1][15:8] == 8'h04, $sformatf("STATUS reads %h, expected band 4 and no flag", values[1]));
    expect_that(values[1][7:4] == 4'h0, $sformatf("STATUS flags %h, expected 0", values[1][7:4]));
    expect_that(values[1][3:0] == IDLE || values[1][3:0] == BIAS,
                $sformatf("STATUS state %0d, expected IDLE or BIAS", values[1][3:0]));
    expect_that(values[2] == 16'h6554, $sformatf("ICP_LO reads %h, expected 6554", values[2]));
    expect_that(values[3] == 16'h9988, $sformatf("ICP_HI reads %h, expected 9988", values[3]));
    expect_that({values[3], values[2]} == ICP_RESET, "ICP registers differ from ICP_CODE");
    expect_that(values[4] == 16'h0820, $sformatf("TRIM reads %h, expected 0820", values[4]));
    expect_that(values[5] == 16'h0000, $sformatf("COUNT reads %h, expected 0", values[5]));
    expect_that(div_sel == 2'd2 && band == 3'd4 && icp == 4'd8, "div_sel, band or icp not at reset values");
    expect_that(trim_i == 6'd32 && trim_q == 6'd32, "trim codes not 32");
    expect_that(!locked && !lost && !cal_fail && !duty_fail && !ready && !bus_err, "a status output is set");
    end_case();
  endtask

  task automatic case_fields_readable();
    logic [15:0] value;
    logic error;
    begin_case("fields_readable");
    restart_models();
    reset_dut();

    write(ADDR_CTRL, 16'h01fd);
    bus_read(ADDR_CTRL, value, error);
    expect_that(value == 16'h01fd, $sformatf("CTRL wrote 01fd, read %h", value));
    write(ADDR_CTRL, 16'hfe7a);
    bus_read(ADDR_CTRL, value, error);
    expect_that(value == 16'h007a, $sformatf("CTRL wrote fe7a, read %h, expected 007a", value));
    expect_that(div_sel == 2'd2, "div_sel does not follow mode 2");

    // idle with band 7 from the override
    cycles(3);
    bus_read(ADDR_STATUS, value, error);
    expect_that(value == 16'h0700, $sformatf("STATUS in IDLE with band_ovr 7 reads %h, expected 0700", value));
    write(ADDR_STATUS, 16'hffff);
    bus_read(ADDR_STATUS, value, error);
    expect_that(value == 16'h0700, $sformatf("STATUS after writing ffff reads %h", value));

    write(ADDR_ICP_LO, 16'h1234);
    write(ADDR_ICP_HI, 16'hfedc);
    bus_read(ADDR_ICP_LO, value, error);
    expect_that(value == 16'h1234, $sformatf("ICP_LO reads %h, expected 1234", value));
    bus_read(ADDR_ICP_HI, value, error);
    expect_that(value == 16'hfedc, $sformatf("ICP_HI reads %h, expected fedc", value));
    cycles(2);
    expect_that(icp == 4'hf, $sformatf("icp %h for band 7, expected f", icp));

    write(ADDR_TRIM, 16'hf555);
    cycles(2);
    bus_read(ADDR_TRIM, value, error);
    expect_that(value == 16'h0555, $sformatf("TRIM wrote f555, read %h", value));
    expect_that(trim_i == 6'h15 && trim_q == 6'h15, "trim pins do not follow TRIM in IDLE");

    write(ADDR_COUNT, 16'h00aa);
    bus_read(ADDR_COUNT, value, error);
    expect_that(value == 16'h0000, $sformatf("COUNT took a write, reads %h", value));

    write(ADDR_CTRL, ctrl_value(1, 1'b0, 1'b0, 0, 1'b1, 1'b1));
    bus_read(ADDR_CTRL, value, error);
    expect_that(value == 16'h0181, $sformatf("CTRL reads %h, expected 0181", value));
    expect_that(div_sel == 2'd1, "div_sel does not follow mode 1");
    cycles(2);
    expect_that(band == 3'd4, "band not 4 in IDLE without override");
    end_case();
  endtask

  task automatic case_bad_writes();
    logic [15:0] earlier [6];
    logic [15:0] later [6];
    logic [15:0] value;
    logic error;
    begin_case("bad_writes");
    restart_models();
    reset_dut();
    write(ADDR_CTRL, ctrl_value(2, 1'b0, 1'b0, 0, 1'b0, 1'b1));
    cycles(3);
    read_all(earlier);
    expect_that(earlier[1][11] == 1'b0, "wr_err set before any bad access");

    for (int address = 6; address < 16; address++) begin
      bus_write(4'(address), 16'hffff, error);
      expect_that(error, $sformatf("no bus_err on a write to %h", address));
      @(negedge clk);
      expect_that(!bus_err, $sformatf("bus_err longer than one cycle after address %h", address));
    end
    bus_read(4'ha, value, error);
    expect_that(error, "no bus_err on a read of address a");
    expect_that(value == 16'h0000, $sformatf("read of address a gives %h", value));

    // mode 3 with start 1 is refused whole
    bus_write(ADDR_CTRL, 16'h01ff, error);
    expect_that(error, "no bus_err on CTRL mode 3");
    @(negedge clk);
    expect_that(!bus_err, "bus_err longer than one cycle after mode 3");
    cycles(3);
    expect_that(state == IDLE, $sformatf("state %0d after a refused start, expected IDLE", state));

    read_all(later);
    for (int address = 0; address < 6; address++) begin
      if (4'(address) == ADDR_STATUS) continue;
      expect_that(later[address] == earlier[address],
                  $sformatf("register %0d changed from %h to %h", address, earlier[address], later[address]));
    end
    expect_that(later[1] == (earlier[1] | 16'h0800),
                $sformatf("STATUS %h after bad accesses, expected %h", later[1], earlier[1] | 16'h0800));
    expect_that(div_sel == 2'd2, "div_sel moved on a refused write");
    end_case();
  endtask

  // sequence

  task automatic case_start_stop();
    bit reached;
    int idle_cycles;
    begin_case("start_stop");
    restart_models();
    reset_dut();
    wait_state(SEARCH, BIAS_CYCLES + 100, reached);
    expect_that(reached, "no SEARCH after reset release");
    write(ADDR_CTRL, ctrl_value(2, 1'b0, 1'b0, 0, 1'b0, 1'b1));
    cycles(2);
    expect_that(state == IDLE, $sformatf("state %0d after start 0, expected IDLE", state));
    expect_that(!en && !pre && pre_sel == 2'd1 && !pump_en && !bias_fast && band == 3'd4,
                "IDLE outputs wrong");
    idle_cycles = 0;
    repeat (300) begin
      @(negedge clk);
      if (state == IDLE) idle_cycles++;
    end
    expect_that(idle_cycles == 300, "left IDLE without start");
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b0, 0, 1'b0, 1'b1));
    cycles(1);
    expect_that(state == BIAS && en && bias_fast && pre && !pump_en,
                $sformatf("state %0d after start 1, expected BIAS with en and bias_fast", state));
    wait_settled(6000, reached);
    expect_that(state == READY, $sformatf("state %0d after the restart, expected READY", state));
    end_case();
  endtask

  task automatic case_mode_restart();
    bit reached;
    logic [15:0] value;
    logic error;
    begin_case("mode_restart");
    restart_models();
    reset_dut();
    wait_settled(6000, reached);
    expect_that(state == READY && locked, "no READY before the mode write");
    write(ADDR_CTRL, ctrl_value(0, 1'b1, 1'b0, 0, 1'b0, 1'b1));
    cycles(1);
    expect_that(state == BIAS, $sformatf("state %0d after the mode write, expected BIAS", state));
    expect_that(div_sel == 2'd0, "div_sel not 0 after the mode write");
    expect_that(!locked && bias_fast && pre && !pump_en, "locked, bias_fast or the loop wrong in BIAS");
    expect_that(trim_i == 6'd32 && trim_q == 6'd32, "trim codes not back to TRIM in BIAS");
    wait_settled(6000, reached);
    expect_that(state == READY && locked, $sformatf("state %0d after the restart, expected READY", state));
    bus_read(ADDR_STATUS, value, error);
    expect_that(value[3:0] == READY && value[4] && !value[5] && !value[6] && !value[7],
                $sformatf("STATUS %h after the restart", value));

    // the same value again restarts too
    write(ADDR_CTRL, ctrl_value(0, 1'b1, 1'b0, 0, 1'b0, 1'b1));
    cycles(1);
    expect_that(state == BIAS, "rewriting CTRL with start 1 did not restart");
    end_case();
  endtask

  // band search: check the band, the tap, the steps and the end state
  task automatic run_search(input int expected_band, input int expected_tap, input int expected_counts,
                            input bit expected_edge, input bit expected_fail, input int last_count);
    bit reached;
    logic [15:0] value;
    logic error;
    int counts;
    int boosted;

    wait_settled(8000, reached);
    cycles(1);
    expect_that(reached, $sformatf("neither READY nor FAIL, state %0d", state));
    expect_that(int'(band) == expected_band, $sformatf("band %0d, expected %0d", band, expected_band));
    expect_that(saw_edge == expected_edge, $sformatf("EDGE seen %0d, expected %0d", saw_edge, expected_edge));
    expect_that(cal_fail == expected_fail, $sformatf("cal_fail %0d, expected %0d", cal_fail, expected_fail));
    expect_that(unboosted_moves == 0, $sformatf("%0d band or tap moves without bias_fast", unboosted_moves));

    // a pulse is a counted step when the next event comes a count later
    counts = 0;
    for (int index = 0; index < steps; index++) begin
      int next_event;
      next_event = index + 1 < steps ? step_start[index + 1] : (close_at >= 0 ? close_at : fail_at);
      if (next_event - step_start[index] - step_length[index] >= STEP_WAIT + COUNT_CYCLES) counts++;
    end
    expect_that(counts == expected_counts, $sformatf("%0d counts, expected %0d", counts, expected_counts));
    boosted = 0;
    for (int index = 1; index < steps; index++)
      if (step_length[index] == STEP_FAST) boosted++;
    expect_that(steps > 0 && step_length[0] == BIAS_CYCLES + STEP_FAST && boosted == steps - 1,
                "a bias_fast pulse of the wrong length");

    bus_read(ADDR_COUNT, value, error);
    expect_that(int'(value) == last_count, $sformatf("COUNT %0d, expected %0d", value, last_count));
    bus_read(ADDR_STATUS, value, error);
    expect_that(int'(value[10:8]) == expected_band && value[6] == expected_fail && value[3:0] == state,
                $sformatf("STATUS %h does not show band %0d, cal_fail %0d and state %0d",
                          value, expected_band, expected_fail, state));

    if (expected_fail) begin
      expect_that(state == FAIL && pre && pre_sel == 2'd1 && !pump_en && en && !locked,
                  "FAIL outputs wrong");
      repeat (2000) begin
        @(negedge clk);
        if (locked || state != FAIL) begin
          expect_that(1'b0, "lock or a state change after FAIL");
          break;
        end
      end
    end else begin
      expect_that(close_at >= 0 && int'(pre_sel) == expected_tap,
                  $sformatf("loop closed at tap %0d, expected %0d", pre_sel, expected_tap));
      expect_that(state == READY && locked && !duty_fail, $sformatf("state %0d, expected READY", state));
    end
  endtask

  task automatic case_search(input string name, input real band_zero, input real ratio,
                             input int expected_band, input int expected_tap, input int expected_counts,
                             input bit expected_edge, input bit expected_fail);
    int last_count;
    begin_case(name);
    restart_models();
    set_bands(band_zero, ratio);
    last_count = expected_edge ? open_count(expected_band, expected_band == 7 ? 2 : 0)
                               : open_count(expected_band, 1);
    reset_dut();
    run_search(expected_band, expected_tap, expected_counts, expected_edge, expected_fail, last_count);
    end_case();
  endtask

  // counts at the mid tap set by hand for bands 3 and 4
  task automatic case_between(input string name, input int count_three, input int count_four,
                              input int expected_band, input int last_count);
    begin_case(name);
    restart_models();
    set_bands(40.0, 1.12);
    mid_count[3] = count_three;
    mid_count[4] = count_four;
    reset_dut();
    run_search(expected_band, 1, 3, 1'b0, 1'b0, last_count);
    expect_that(band != 3'(expected_band == 3 ? 4 : 3), "the other neighbour was chosen");
    end_case();
  endtask

  task automatic case_confirm();
    begin_case("search_confirm_neighbour");
    restart_models();
    set_bands(40.0, 1.12);
    mid_count[5] = 60;
    mid_count[6] = 64;
    mid_count[7] = 72;
    reset_dut();
    run_search(6, 1, 4, 1'b0, 1'b0, 72);
    expect_that(steps >= 4 && step_band[3] == 7, "band 7 was not counted to confirm");
    end_case();
  endtask

  task automatic case_step_timing();
    bit reached;
    int gaps;
    begin_case("bias_fast_steps");
    restart_models();
    set_bands(40.0, 1.12);
    mid_count[3] = 59;
    mid_count[4] = 66;
    reset_dut();
    wait_settled(8000, reached);

    // 4, 2, 3 counted, then band 4 again without a count
    expect_that(steps == 4, $sformatf("%0d bias_fast pulses, expected 4", steps));
    expect_that(step_length[0] == BIAS_CYCLES + STEP_FAST,
                $sformatf("first pulse %0d cycles, expected %0d", step_length[0], BIAS_CYCLES + STEP_FAST));
    for (int index = 1; index < 4; index++)
      expect_that(step_length[index] == STEP_FAST,
                  $sformatf("pulse %0d lasts %0d cycles, expected %0d", index, step_length[index], STEP_FAST));
    gaps = 0;
    for (int index = 1; index < 4; index++)
      if (step_start[index] - step_start[index - 1] - step_length[index - 1] == STEP_WAIT + COUNT_CYCLES + 1)
        gaps++;
    expect_that(gaps == 3, "bias_fast low for other than STEP_WAIT + COUNT_CYCLES + 1 between steps");
    expect_that(step_band[0] == 4 && step_band[1] == 2 && step_band[2] == 3 && step_band[3] == 4,
                $sformatf("steps at bands %0d %0d %0d %0d, expected 4 2 3 4",
                          step_band[0], step_band[1], step_band[2], step_band[3]));
    expect_that(close_at - step_start[3] - step_length[3] >= STEP_WAIT
                && close_at - step_start[3] - step_length[3] <= STEP_WAIT + 2,
                $sformatf("loop closed %0d cycles after the last pulse, expected about %0d",
                          close_at - step_start[3] - step_length[3], STEP_WAIT));
    expect_that(unboosted_moves == 0, "band or tap moved with bias_fast low");

    // an edge count raises bias_fast for the tap move
    restart_models();
    set_bands(62.0 / 1.12 ** 7, 1.12);
    reset_dut();
    wait_settled(8000, reached);
    expect_that(steps == 4 && step_band[3] == 7 && step_tap[3] == 2 && step_length[3] == STEP_FAST,
                "edge step at band 7, tap 2 without its own bias_fast pulse");
    expect_that(unboosted_moves == 0, "band or tap moved with bias_fast low in the edge search");
    end_case();
  endtask

  task automatic case_band_override();
    bit reached;
    logic [15:0] value;
    logic error;
    begin_case("band_override");
    restart_models();
    set_bands(36.0, 1.12);
    mid_count[6] = 50;
    reset_dut();
    write(ADDR_CTRL, ctrl_value(2, 1'b0, 1'b1, 6, 1'b0, 1'b1));
    cycles(2);
    expect_that(band == 3'd6 && icp == ICP_CODE[6], "band or icp not from the override in IDLE");
    clear_steps();
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 6, 1'b0, 1'b1));
    wait_state(WAIT_LOCK, BIAS_CYCLES + 400, reached);
    expect_that(reached, $sformatf("state %0d, expected WAIT_LOCK after one step", state));
    expect_that(!cal_fail && !saw_edge, "cal_fail or EDGE from an override out of range");
    expect_that(steps == 2 && step_band[0] == 6 && step_tap[1] == 2,
                "override search was not one count of band 6 then the 0.50 V tap");
    bus_read(ADDR_COUNT, value, error);
    expect_that(value == 16'd50, $sformatf("COUNT %0d, expected 50", value));

    // band 6 cannot reach the target, so the lock time-out ends it
    wait_state(FAIL, LOCK_TIMEOUT + 50, reached);
    expect_that(reached && cal_fail && !locked, "no FAIL with cal_fail after the lock time-out");

    // a band that covers the target locks
    restart_models();
    set_bands(36.0, 1.12);
    mid_count[3] = 66;
    reset_dut();
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 3, 1'b0, 1'b1));
    wait_settled(4000, reached);
    expect_that(state == READY && band == 3'd3 && pre_sel == 2'd1 && locked,
                $sformatf("override band 3: state %0d band %0d tap %0d", state, band, pre_sel));
    end_case();
  endtask

  // lock detector

  task automatic lock_setup();
    mid_count[4] = 64;
    reset_dut();
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 4, 1'b1, 1'b1));
  endtask

  task automatic case_lock();
    bit reached;
    int quiet_at;
    logic [15:0] value;
    logic error;
    begin_case("lock");
    restart_models();
    lock_setup();
    wait_state(WAIT_LOCK, BIAS_CYCLES + 400, reached);
    quiet_at = cycle;
    wait_state(READY, BIAS_CYCLES + 400, reached);
    expect_that(reached && locked, "no lock with fb in step and pwin low");
    expect_that(cycle - quiet_at >= LOCK_CYCLES,
                $sformatf("locked %0d cycles after the loop closed, before LOCK_CYCLES", cycle - quiet_at));
    bus_read(ADDR_STATUS, value, error);
    expect_that(value[4] && value[3:0] == READY && !value[5], $sformatf("STATUS %h in lock", value));
    end_case();
  endtask

  task automatic case_slip(input string name, input real slow_pct);
    bit reached;
    int lock_seen;
    begin_case(name);
    restart_models();
    lock_setup();
    closed_mode = FIXED;
    closed_rate = 64.0 * (1.0 - slow_pct / 100.0);
    wait_state(WAIT_LOCK, BIAS_CYCLES + 400, reached);
    lock_seen = 0;
    repeat (LOCK_TIMEOUT + 20) begin
      @(negedge clk);
      if (locked) lock_seen++;
    end
    expect_that(lock_seen == 0, $sformatf("locked for %0d cycles on a loop %.1f %% slow", lock_seen, slow_pct));
    expect_that(state == FAIL && cal_fail, $sformatf("state %0d, expected FAIL with cal_fail", state));
    end_case();
  endtask

  // pwin pulses at chosen cycles of one lock window
  task automatic pwin_burst(input int count);
    while (dut.detector.timer != 6'd8) @(negedge clk);
    for (int index = 0; index < count; index++) begin
      force_pwin = 1'b1;
      @(negedge clk);
      force_pwin = 1'b0;
      @(negedge clk);
    end
  endtask

  task automatic case_pwin_loss(input string name, input int count, input bit expect_loss);
    bit reached;
    int drop_seen;
    logic [15:0] value;
    logic error;
    begin_case(name);
    restart_models();
    lock_setup();
    wait_state(READY, 800, reached);
    expect_that(reached && locked, "no lock before the pwin burst");
    drop_seen = 0;
    pwin_burst(count);
    repeat (4) begin
      @(negedge clk);
      if (!locked) drop_seen++;
    end
    if (expect_loss) begin
      expect_that(drop_seen > 0 && lost, $sformatf("%0d pwin cycles in a window did not lose lock", count));
      expect_that(state == BIAS || state == SEARCH, $sformatf("state %0d, expected a restart", state));
      wait_settled(4000, reached);
      expect_that(state == READY && locked && lost, "no relock with lost kept set");
      bus_read(ADDR_STATUS, value, error);
      expect_that(value[5] && value[4], $sformatf("STATUS %h after relock, expected lost and locked", value));
    end else
      expect_that(drop_seen == 0 && !lost && state == READY,
                  $sformatf("%0d pwin cycles in a window lost lock", count));
    end_case();
  endtask

  task automatic case_count_loss();
    bit reached;
    int relocked;
    begin_case("loss_on_count_no_relock");
    restart_models();
    lock_setup();
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 4, 1'b1, 1'b0));
    wait_state(READY, 800, reached);
    expect_that(reached && locked, "no lock before the missing fb edge");
    skip_pulses = 1;
    repeat (2 * COUNT_CYCLES) @(negedge clk);
    expect_that(lost, "a window of 63 did not set lost");
    expect_that(state == READY && pump_en && !pre, $sformatf("state %0d, loop must stay closed", state));
    relocked = 0;
    repeat (4 * COUNT_CYCLES) begin
      @(negedge clk);
      if (state != READY) relocked++;
    end
    expect_that(relocked == 0, "sequence restarted with relock_en 0");
    expect_that(locked && lost, "locked did not return after the loop held, or lost cleared itself");
    end_case();
  endtask

  task automatic case_lock_timeout();
    bit reached;
    int closed_at;
    begin_case("lock_timeout");
    restart_models();
    lock_setup();
    lock_phase = 1000.0;
    wait_state(WAIT_LOCK, BIAS_CYCLES + 400, reached);
    closed_at = cycle;
    wait_state(FAIL, LOCK_TIMEOUT + 50, reached);
    expect_that(reached && cal_fail && !locked, "no FAIL with cal_fail while pwin stays high");
    expect_that(cycle - closed_at >= LOCK_TIMEOUT && cycle - closed_at <= LOCK_TIMEOUT + 3,
                $sformatf("time-out after %0d cycles, expected %0d", cycle - closed_at, LOCK_TIMEOUT));
    end_case();
  endtask

  task automatic case_clear_flags();
    bit reached;
    logic [15:0] value;
    logic error;
    begin_case("write_one_to_clear");
    restart_models();
    lock_setup();
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 4, 1'b1, 1'b0));
    wait_state(READY, 800, reached);
    skip_pulses = 1;
    repeat (2 * COUNT_CYCLES) @(negedge clk);
    bus_write(4'hc, 16'h0000, error);
    bus_read(ADDR_STATUS, value, error);
    expect_that(value[5] && value[11], $sformatf("STATUS %h, expected lost and wr_err", value));
    write(ADDR_STATUS, 16'h0000);
    bus_read(ADDR_STATUS, value, error);
    expect_that(value[5] && value[11], "writing 0 cleared a flag");
    write(ADDR_STATUS, 16'h0800);
    bus_read(ADDR_STATUS, value, error);
    expect_that(value[5] && !value[11], $sformatf("STATUS %h after clearing wr_err", value));
    write(ADDR_STATUS, 16'h0020);
    bus_read(ADDR_STATUS, value, error);
    expect_that(!value[5] && !value[11] && !lost, $sformatf("STATUS %h after clearing lost", value));
    end_case();
  endtask

  // duty loops

  task automatic duty_run(output bit reached);
    lock_setup();
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 4, 1'b0, 1'b1));
    clear_steps();
    wait_settled(6000, reached);
  endtask

  function automatic bit near(input int code, input real level);
    return real'(code) >= level - 1.0 && real'(code) <= level + 1.0;
  endfunction

  task automatic case_duty(input string name, input real trip_i, input real offset_i,
                           input real trip_q, input real offset_q);
    bit reached;
    begin_case(name);
    restart_models();
    set_trip(0, trip_i, offset_i);
    set_trip(1, trip_q, offset_q);
    duty_run(reached);
    expect_that(state == READY && !duty_fail, $sformatf("state %0d duty_fail %0d", state, duty_fail));
    expect_that(chop_at >= 0, "chop never went high");
    expect_that(near(code_a[0], trip_i - offset_i) && near(code_a[1], trip_q - offset_q),
                $sformatf("chop 0 codes %0d %0d, expected near %.1f %.1f",
                          code_a[0], code_a[1], trip_i - offset_i, trip_q - offset_q));
    expect_that(near(int'(trim_i), trip_i) && near(int'(trim_q), trip_q),
                $sformatf("final codes %0d %0d, expected within 1 of %.1f %.1f", trim_i, trim_q, trip_i, trip_q));
    end_case();
  endtask

  // one-cycle pulses every DUTY_WAIT, and codes and chop still for DUTY_WAIT - 1 cycles before each
  task automatic case_duty_timing();
    bit reached;
    int last_rise;
    int last_change;
    int short_waits;
    int long_pulses;
    int odd_gaps;
    int rises;
    logic [12:0] seen;
    begin_case("duty_decision_timing");
    restart_models();
    lock_setup();
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 4, 1'b0, 1'b1));
    wait_state(WAIT_LOCK, BIAS_CYCLES + 400, reached);
    last_rise = -1;
    last_change = -DUTY_WAIT;
    short_waits = 0;
    long_pulses = 0;
    odd_gaps = 0;
    rises = 0;
    seen = {chop, trim_q, trim_i};
    repeat (700) begin
      @(negedge clk);
      if ({chop, trim_q, trim_i} != seen) last_change = cycle;
      seen = {chop, trim_q, trim_i};
      if (cmp_clk) begin
        rises++;
        if (cycle - last_change < DUTY_WAIT - 1) short_waits++;
        if (last_rise >= 0 && cycle - last_rise != DUTY_WAIT && !(chop_at > last_rise && cycle - last_rise == DUTY_WAIT + 1))
          odd_gaps++;
        last_rise = cycle;
        @(negedge clk);
        if (cmp_clk) long_pulses++;
        if ({chop, trim_q, trim_i} != seen) last_change = cycle;
        seen = {chop, trim_q, trim_i};
      end
    end
    expect_that(rises >= 10 && chop_at >= 0, $sformatf("%0d cmp_clk pulses, chop at %0d", rises, chop_at));
    expect_that(long_pulses == 0, $sformatf("%0d cmp_clk pulses longer than one cycle", long_pulses));
    expect_that(short_waits == 0, $sformatf("%0d decisions less than DUTY_WAIT after a code change", short_waits));
    expect_that(odd_gaps == 0, $sformatf("%0d decision intervals other than DUTY_WAIT", odd_gaps));
    end_case();
  endtask

  task automatic case_duty_limit();
    bit reached;
    logic [15:0] value;
    logic error;
    begin_case("duty_trim_at_limit");
    restart_models();
    set_trip(0, 70.0, 0.0);
    set_trip(1, -5.0, 0.0);
    duty_run(reached);
    expect_that(state == READY && locked, $sformatf("state %0d, expected READY with the trim failed", state));
    expect_that(duty_fail && trim_i == 6'd63 && trim_q == 6'd0,
                $sformatf("duty_fail %0d, codes %0d %0d, expected 1, 63, 0", duty_fail, trim_i, trim_q));
    bus_read(ADDR_STATUS, value, error);
    expect_that(value[7], $sformatf("STATUS %h without duty_fail", value));
    end_case();
  endtask

  task automatic case_duty_high_range();
    bit reached;
    begin_case("duty_trip_near_top");
    restart_models();
    set_trip(0, 60.4, 0.0);
    set_trip(1, 3.4, 0.0);
    duty_run(reached);
    expect_that(state == READY && !duty_fail, $sformatf("duty_fail %0d with trips at 60.4 and 3.4", duty_fail));
    expect_that(near(int'(trim_i), 60.4) && near(int'(trim_q), 3.4),
                $sformatf("final codes %0d %0d, expected near 60.4 and 3.4", trim_i, trim_q));
    end_case();
  endtask

  task automatic case_duty_timeout();
    bit reached;
    int failed_after;
    begin_case("duty_timeout");
    restart_models();
    set_trip(0, 0.5, 0.0);
    drift[0] = 1.0;
    drift_after[0] = 8;
    lock_setup();
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 4, 1'b0, 1'b1));
    clear_steps();
    wait_state(WAIT_LOCK, BIAS_CYCLES + 400, reached);
    failed_after = -1;
    repeat (3000) begin
      @(negedge clk);
      if (duty_fail && failed_after < 0) failed_after = pulses;
    end
    expect_that(duty_fail, "no duty_fail from a loop that never settles");
    expect_that(failed_after == DUTY_TIMEOUT,
                $sformatf("duty_fail after %0d decisions, expected %0d", failed_after, DUTY_TIMEOUT));
    expect_that(trim_i > 6'd0 && trim_i < 6'd63, $sformatf("timed-out code %0d at a limit", trim_i));
    expect_that(near(int'(trim_q), 33.6) && state == READY, "the other loop did not finish");
    end_case();
  endtask

  task automatic case_trim_override();
    bit reached;
    bit moved;
    int mismatched;
    logic [15:0] value;
    logic error;
    begin_case("trim_override_and_live_read");
    restart_models();
    lock_setup();
    write(ADDR_TRIM, 16'h0a4b);
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 4, 1'b1, 1'b1));
    wait_settled(4000, reached);
    expect_that(state == READY && trim_i == 6'd11 && trim_q == 6'd41,
                $sformatf("override codes %0d %0d, expected 11 41", trim_i, trim_q));
    expect_that(pulses == 0 && !chop && !duty_fail, "duty loops ran with trim_ovr_en");
    bus_read(ADDR_TRIM, value, error);
    expect_that(value == 16'h0a4b, $sformatf("TRIM reads %h under override", value));

    // live codes while the loops run
    set_trip(0, 20.3, 0.0);
    set_trip(1, 45.2, 0.0);
    write(ADDR_TRIM, 16'h0820);
    write(ADDR_CTRL, ctrl_value(2, 1'b1, 1'b1, 4, 1'b0, 1'b1));
    wait_state(WAIT_LOCK, BIAS_CYCLES + 400, reached);
    moved = 1'b0;
    mismatched = 0;
    repeat (30) begin
      logic [11:0] pins;
      cycles(7);
      @(negedge clk);
      pins = {trim_q, trim_i};
      bus_en = 1'b1;
      bus_we = 1'b0;
      bus_addr = ADDR_TRIM;
      @(negedge clk);
      bus_en = 1'b0;
      if (bus_rdata != {4'd0, pins}) mismatched++;
      if (bus_rdata != 16'h0820) moved = 1'b1;
    end
    expect_that(moved && mismatched == 0, "TRIM does not read the live codes");
    end_case();
  endtask

  initial begin
    restart_models();

    case_reset_values();
    case_fields_readable();
    case_bad_writes();
    case_clear_flags();
    case_trim_override();
    case_band_override();
    case_start_stop();
    case_mode_restart();
    case_step_timing();

    case_search("search_band0", 62.0, 1.12, 0, 1, 4, 1'b0, 1'b0);
    case_search("search_band0_edge", 68.0, 1.12, 0, 0, 5, 1'b1, 1'b0);
    case_search("search_band7", 62.0 / 1.12 ** 7, 1.12, 7, 2, 4, 1'b1, 1'b0);
    case_between("search_nearest_above", 59, 66, 4, 59);
    case_between("search_nearest_below", 62, 69, 3, 62);
    case_between("search_tie_lower", 61, 67, 3, 61);
    case_confirm();
    case_search("search_above_band7", 50.0 / 1.12 ** 7, 1.12, 7, 1, 4, 1'b1, 1'b1);
    case_search("search_below_band0", 80.0, 1.12, 0, 1, 5, 1'b1, 1'b1);

    case_lock();
    case_slip("no_lock_slip_0p5pct", 0.5);
    case_slip("no_lock_slip_1pct", 1.0);
    case_pwin_loss("loss_on_8_pwin", 8, 1'b1);
    case_pwin_loss("hold_on_7_pwin", 7, 1'b0);
    case_count_loss();
    case_lock_timeout();

    case_duty_timing();
    case_duty("duty_converge", 20.3, 0.4, 43.6, -0.3);
    case_duty("duty_offset_over_step", 30.4, 3.6, 37.2, -4.3);
    case_duty_high_range();
    case_duty_limit();
    case_duty_timeout();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
