module fp_regs
  import fp_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic        bus_en,
  input  logic        bus_we,
  input  logic [3:0]  bus_addr,
  input  logic [15:0] bus_wdata,
  output logic [15:0] bus_rdata,
  output logic        bus_err,

  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        lose,
  input  logic        cal_fail,
  input  logic        duty_fail,
  input  logic [2:0]  band,
  input  logic [5:0]  trim_i,
  input  logic [5:0]  trim_q,
  input  logic [7:0]  count,

  output logic [1:0]  mode,
  output logic        start,
  output logic        band_ovr_en,
  output logic [2:0]  band_ovr,
  output logic        trim_ovr_en,
  output logic        relock_en,
  output logic [15:0] icp_lo,
  output logic [15:0] icp_hi,
  output logic [5:0]  trim_start_i,
  output logic [5:0]  trim_start_q,
  output logic        restart,
  output logic        lost
);

  logic        wr_err;
  logic        refused;
  logic        write;
  logic [15:0] read_value;

  // access checks
  assign refused = bus_en && (bus_addr > ADDR_COUNT
                              || (bus_we && bus_addr == ADDR_CTRL && bus_wdata[1:0] == 2'd3));
  assign write = bus_en && bus_we && !refused;
  assign restart = write && bus_addr == ADDR_CTRL && bus_wdata[2];

  always_comb
    case (bus_addr)
      ADDR_CTRL:   read_value = {7'd0, relock_en, trim_ovr_en, band_ovr, band_ovr_en, start, mode};
      ADDR_STATUS: read_value = {4'd0, wr_err, band, duty_fail, cal_fail, lost, locked, state};
      ADDR_ICP_LO: read_value = icp_lo;
      ADDR_ICP_HI: read_value = icp_hi;
      ADDR_TRIM:   read_value = {4'd0, trim_q, trim_i};
      ADDR_COUNT:  read_value = {8'd0, count};
      default:     read_value = '0;
    endcase

  // bus response
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bus_rdata <= '0;
      bus_err <= 1'b0;
    end else begin
      bus_rdata <= bus_en && !bus_we ? read_value : '0;
      bus_err <= refused;
    end

  // stored fields
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {relock_en, trim_ovr_en, band_ovr, band_ovr_en, start, mode} <= CTRL_RESET[8:0];
      icp_lo <= ICP_LO_RESET;
      icp_hi <= ICP_HI_RESET;
      {trim_start_q, trim_start_i} <= TRIM_RESET[11:0];
    end else if (write)
      case (bus_addr)
        ADDR_CTRL: begin
          mode <= bus_wdata[1:0];
          start <= bus_wdata[2];
          band_ovr_en <= bus_wdata[3];
          band_ovr <= bus_wdata[6:4];
          trim_ovr_en <= bus_wdata[7];
          relock_en <= bus_wdata[8];
        end
        ADDR_ICP_LO: icp_lo <= bus_wdata;
        ADDR_ICP_HI: icp_hi <= bus_wdata;
        ADDR_TRIM: begin
          trim_start_i <= bus_wdata[5:0];
          trim_start_q <= bus_wdata[11:6];
        end
        default: ;
      endcase

  // sticky flags, a new event wins over a clear in the same cycle
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lost <= 1'b0;
      wr_err <= 1'b0;
    end else begin
      if (lose) lost <= 1'b1;
      else if (write && bus_addr == ADDR_STATUS && bus_wdata[5]) lost <= 1'b0;

      if (refused) wr_err <= 1'b1;
      else if (write && bus_addr == ADDR_STATUS && bus_wdata[11]) wr_err <= 1'b0;
    end

endmodule
