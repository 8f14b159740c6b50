`timescale 1ns / 1ps

module logic_reset_tb;

  localparam int CHECK_CYCLES = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fb = 1'b0;
  logic        pwin = 1'b0;
  logic        dcmp_i = 1'b0;
  logic        dcmp_q = 1'b1;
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

  // every output bit, in the order of the co-simulation vector
  logic [54:0] outputs;
  assign outputs = {bus_err, bus_rdata, state, ready, duty_fail, cal_fail, lost, locked, chop, cmp_clk,
                    trim_q, trim_i, pump_en, pre_sel, pre, div_sel, icp, band, bias_fast, en};

  logic [54:0] unknown = '0;

  function automatic string bit_name(input int index);
    if (index == 0) return "en";
    if (index == 1) return "bias_fast";
    if (index <= 4) return $sformatf("band[%0d]", index - 2);
    if (index <= 8) return $sformatf("icp[%0d]", index - 5);
    if (index <= 10) return $sformatf("div_sel[%0d]", index - 9);
    if (index == 11) return "pre";
    if (index <= 13) return $sformatf("pre_sel[%0d]", index - 12);
    if (index == 14) return "pump_en";
    if (index <= 20) return $sformatf("trim_i[%0d]", index - 15);
    if (index <= 26) return $sformatf("trim_q[%0d]", index - 21);
    if (index == 27) return "cmp_clk";
    if (index == 28) return "chop";
    if (index == 29) return "locked";
    if (index == 30) return "lost";
    if (index == 31) return "cal_fail";
    if (index == 32) return "duty_fail";
    if (index == 33) return "ready";
    if (index <= 37) return $sformatf("state[%0d]", index - 34);
    if (index <= 53) return $sformatf("bus_rdata[%0d]", index - 38);
    return "bus_err";
  endfunction

  always #2 clk = ~clk;
  always #1.7 fb = ~fb;

  initial begin
    int count;

    repeat (8) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // sample mid-cycle, away from the clock edges
    repeat (CHECK_CYCLES) begin
      @(negedge clk);
      for (int index = 0; index < 55; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
    end

    count = 0;
    for (int index = 0; index < 55; index++)
      if (unknown[index]) begin
        $display("unknown %s", bit_name(index));
        count++;
      end
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
