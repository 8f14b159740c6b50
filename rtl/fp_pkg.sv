package fp_pkg;

  // pump code per ring band (band 0 first), the reset value of ICP_LO and ICP_HI
  localparam logic [3:0] ICP_CODE [8] = '{4'd4, 4'd5, 4'd5, 4'd6, 4'd8, 4'd8, 4'd9, 4'd9};

  // timing in reference cycles
  // the preset charges c1 from 0 v to the mid tap in 1.05 us at ss, and the bias settles in 91 ns
  localparam int BIAS_CYCLES = 288;
  localparam int STEP_FAST = 16;
  localparam int STEP_WAIT = 16;
  // a move from the mid tap to an edge tap settles within 5 mv in 0.77 us at ss
  localparam int TAP_WAIT = 224;
  localparam int COUNT_CYCLES = 64;
  localparam int LOCK_CYCLES = 64;
  localparam int LOCK_TIMEOUT = 1024;
  // a step of one or two codes settles in the detector's averages to 0.05 % of duty in 128 ns at ss
  localparam int DUTY_WAIT = 32;
  localparam int DUTY_TIMEOUT = 64;

  // band search
  localparam logic [7:0] TARGET = 8'd64;
  localparam logic [7:0] TAP_LOW_BELOW = 8'd61;
  localparam logic [7:0] TAP_HIGH_ABOVE = 8'd67;
  localparam logic [2:0] FIRST_BAND = 3'd4;
  localparam logic [1:0] TAP_LOW = 2'd0;
  localparam logic [1:0] TAP_MID = 2'd1;
  localparam logic [1:0] TAP_HIGH = 2'd2;

  // lock detector
  localparam int LOSS_PWIN = 8;

  // duty loops
  localparam logic [5:0] TRIM_START = 6'd32;
  localparam logic [3:0] TRIM_STEP = 4'd8;

  typedef enum logic [3:0] {
    IDLE = 4'd0,
    BIAS = 4'd1,
    SEARCH = 4'd2,
    EDGE = 4'd3,
    WAIT_LOCK = 4'd4,
    TRIM = 4'd5,
    READY = 4'd6,
    FAIL = 4'd7
  } state_t;

  // register addresses
  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_STATUS = 4'h1;
  localparam logic [3:0] ADDR_ICP_LO = 4'h2;
  localparam logic [3:0] ADDR_ICP_HI = 4'h3;
  localparam logic [3:0] ADDR_TRIM = 4'h4;
  localparam logic [3:0] ADDR_COUNT = 4'h5;

  // reset values
  localparam logic [15:0] CTRL_RESET = 16'h0106;
  localparam logic [15:0] ICP_LO_RESET = {ICP_CODE[3], ICP_CODE[2], ICP_CODE[1], ICP_CODE[0]};
  localparam logic [15:0] ICP_HI_RESET = {ICP_CODE[7], ICP_CODE[6], ICP_CODE[5], ICP_CODE[4]};
  localparam logic [31:0] ICP_RESET = {ICP_HI_RESET, ICP_LO_RESET};
  localparam logic [15:0] TRIM_RESET = {4'd0, TRIM_START, TRIM_START};

endpackage
