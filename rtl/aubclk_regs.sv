module aubclk_regs
  import aubclk_ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,

  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  input  logic        read,
  output logic [15:0] rdata,

  input  logic        searching,
  input  logic        search_failed,
  input  logic        locked,
  input  logic        loss_of_lock,
  input  logic [11:0] last_count,
  input  logic [3:0]  band,
  input  logic [3:0]  trim,

  output logic        enable,
  output logic        start,
  output logic        relock_on_loss,
  output logic        loss_clear,
  output logic [3:0]  dac,
  output logic        band_override_en,
  output logic [3:0]  band_override,
  output logic        trim_override_en,
  output logic [3:0]  trim_override,
  output logic [9:0]  window,
  output logic [63:0] trim_table
);

  function automatic logic [3:0] clamp_code(input logic [7:0] value);
    return (value > 8'd15) ? 4'd15 : value[3:0];
  endfunction

  function automatic logic [9:0] clamp_window(input logic [9:0] value);
    return (value < WINDOW_LEAST) ? WINDOW_LEAST : value;
  endfunction

  logic       table_selected;
  logic [3:0] table_entry;
  logic       write_ctrl, write_bias, write_band, write_trim, write_lock, write_status, write_table;

  assign table_selected = (addr[5:4] == ADDR_TRIM_TABLE[5:4]);
  assign table_entry    = trim_table[addr[3:0]*4 +: 4];

  assign write_ctrl   = write && (addr == ADDR_CTRL);
  assign write_bias   = write && (addr == ADDR_BIAS);
  assign write_band   = write && (addr == ADDR_BAND);
  assign write_trim   = write && (addr == ADDR_TRIM);
  assign write_lock   = write && (addr == ADDR_LOCK);
  assign write_status = write && (addr == ADDR_STATUS);
  assign write_table  = write && table_selected;

  // control and configuration
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b0;
      start            <= 1'b0;
      relock_on_loss   <= 1'b0;
      loss_clear       <= 1'b0;
      dac              <= BIAS_RESET;
      band_override_en <= 1'b0;
      band_override    <= '0;
      trim_override_en <= 1'b0;
      trim_override    <= TRIM_RESET;
      window           <= WINDOW_RESET;
    end else begin
      start      <= write_ctrl && wdata[CTRL_START];
      loss_clear <= write_status && wdata[STATUS_LOSS];
      if (write_ctrl) begin
        enable         <= wdata[CTRL_ENABLE];
        relock_on_loss <= wdata[CTRL_RELOCK];
      end
      if (write_bias) dac <= wdata[3:0];
      if (write_band) begin
        band_override_en <= wdata[OVERRIDE_EN];
        band_override    <= clamp_code(wdata[OVERRIDE_LSB +: 8]);
      end
      if (write_trim) begin
        trim_override_en <= wdata[OVERRIDE_EN];
        trim_override    <= clamp_code(wdata[OVERRIDE_LSB +: 8]);
      end
      if (write_lock) window <= clamp_window(wdata[9:0]);
    end
  end

  // trim table
  for (genvar entry = 0; entry < 16; entry++) begin : g_table
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) trim_table[entry*4 +: 4] <= TRIM_RESET;
      else if (write_table && (addr[3:0] == 4'(entry))) trim_table[entry*4 +: 4] <= wdata[3:0];
    end
  end

  // read port
  logic [15:0] read_value;

  always_comb begin
    read_value = '0;
    case (addr)
      ADDR_CTRL: begin
        read_value[CTRL_ENABLE] = enable;
        read_value[CTRL_RELOCK] = relock_on_loss;
      end
      ADDR_BIAS: read_value[3:0] = dac;
      ADDR_BAND: begin
        read_value[CODE_LSB +: 4]     = band;
        read_value[OVERRIDE_EN]       = band_override_en;
        read_value[OVERRIDE_LSB +: 4] = band_override;
      end
      ADDR_TRIM: begin
        read_value[CODE_LSB +: 4]     = trim;
        read_value[OVERRIDE_EN]       = trim_override_en;
        read_value[OVERRIDE_LSB +: 4] = trim_override;
      end
      ADDR_LOCK: read_value[9:0] = window;
      ADDR_STATUS: begin
        read_value[STATUS_SEARCHING]      = searching;
        read_value[STATUS_FAILED]         = search_failed;
        read_value[STATUS_LOCKED]         = locked;
        read_value[STATUS_LOSS]           = loss_of_lock;
        read_value[STATUS_COUNT_LSB +: 12] = last_count;
      end
      default: if (table_selected) read_value[3:0] = table_entry;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else if (read) rdata <= read_value;
  end

endmodule
