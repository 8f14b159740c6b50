module fp_cosim (
  input  logic [27:0] in_vec,
  output logic [54:0] out_vec
);

  fp_ctrl logic_block (
    .clk(in_vec[0]),
    .rst_n(in_vec[1]),
    .fb(in_vec[2]),
    .pwin(in_vec[3]),
    .dcmp_i(in_vec[4]),
    .dcmp_q(in_vec[5]),
    .bus_en(in_vec[6]),
    .bus_we(in_vec[7]),
    .bus_addr(in_vec[11:8]),
    .bus_wdata(in_vec[27:12]),
    .en(out_vec[0]),
    .bias_fast(out_vec[1]),
    .band(out_vec[4:2]),
    .icp(out_vec[8:5]),
    .div_sel(out_vec[10:9]),
    .pre(out_vec[11]),
    .pre_sel(out_vec[13:12]),
    .pump_en(out_vec[14]),
    .trim_i(out_vec[20:15]),
    .trim_q(out_vec[26:21]),
    .cmp_clk(out_vec[27]),
    .chop(out_vec[28]),
    .locked(out_vec[29]),
    .lost(out_vec[30]),
    .cal_fail(out_vec[31]),
    .duty_fail(out_vec[32]),
    .ready(out_vec[33]),
    .state(out_vec[37:34]),
    .bus_rdata(out_vec[53:38]),
    .bus_err(out_vec[54])
  );

endmodule
