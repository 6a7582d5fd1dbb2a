package aubclk_ctrl_pkg;

  // register addresses
  localparam logic [5:0] ADDR_CTRL       = 6'h00;
  localparam logic [5:0] ADDR_BIAS       = 6'h01;
  localparam logic [5:0] ADDR_BAND       = 6'h02;
  localparam logic [5:0] ADDR_TRIM       = 6'h03;
  localparam logic [5:0] ADDR_LOCK       = 6'h04;
  localparam logic [5:0] ADDR_STATUS     = 6'h05;
  localparam logic [5:0] ADDR_TRIM_TABLE = 6'h10;

  // CTRL fields
  localparam int CTRL_ENABLE = 0;
  localparam int CTRL_START  = 1;
  localparam int CTRL_RELOCK = 2;

  // BAND and TRIM fields
  localparam int CODE_LSB     = 0;
  localparam int OVERRIDE_EN  = 4;
  localparam int OVERRIDE_LSB = 8;

  // STATUS fields
  localparam int STATUS_SEARCHING = 0;
  localparam int STATUS_FAILED    = 1;
  localparam int STATUS_LOCKED    = 2;
  localparam int STATUS_LOSS      = 3;
  localparam int STATUS_COUNT_LSB = 4;

  // reset values
  localparam logic [3:0] BIAS_RESET   = 4'd8;
  localparam logic [3:0] TRIM_RESET   = 4'd8;
  localparam logic [9:0] WINDOW_RESET = 10'd128;
  localparam logic [9:0] WINDOW_LEAST = 10'd16;

  // sequence lengths in ref2 cycles
  localparam int STARTUP_CYCLES = 64;
  localparam int SETTLE_CYCLES  = 8;
  localparam int SEARCH_CYCLES  = 192;
  localparam int ACQUIRE_CYCLES = 176;

  // verdicts after release before search_failed
  localparam int VERDICT_LIMIT = 8;

  localparam int COUNT_BITS = 12;

endpackage
