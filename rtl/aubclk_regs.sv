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

  input  logic        idle,
  input  logic        searching,
  input  logic        search_failed,
  input  logic        locked,
  input  logic        loss_of_lock,
  input  logic        reference_lost,
  input  logic [11:0] last_count,
  input  logic [3:0]  band,
  input  logic [3:0]  trim,

  output logic        enable,
  output logic        start,
  output logic        relock_on_loss,
  output logic        loss_clear,
  output logic        reference_clear,
  output logic [3:0]  dac,
  output logic        band_override_en,
  output logic [3:0]  band_override,
  output logic        trim_override_en,
  output logic [3:0]  trim_override,
  output logic [9:0]  window,
  output logic [63:0] trim_table
);

  // a value wider than its field's range saturates at the range's end
  function automatic logic [15:0] saturated(input logic [15:0] data, input int lsb, input int width,
                                            input logic [15:0] low, input logic [15:0] high);
    logic [15:0] value;
    value = (data >> lsb) & 16'((32'd1 << width) - 1);
    if (value < low) return low;
    if (value > high) return high;
    return value;
  endfunction

  logic [3:0] dac_value, band_value, trim_value, table_value;
  logic [9:0] window_value;

  assign dac_value    = 4'(saturated(wdata, BIAS_DAC_LSB, BIAS_DAC_WIDTH, 16'(BIAS_DAC_MIN), 16'(BIAS_DAC_MAX)));
  assign band_value   = 4'(saturated(wdata, BAND_OVERRIDE_LSB, BAND_OVERRIDE_WIDTH, 16'(BAND_OVERRIDE_MIN), 16'(BAND_OVERRIDE_MAX)));
  assign trim_value   = 4'(saturated(wdata, TRIM_OVERRIDE_LSB, TRIM_OVERRIDE_WIDTH, 16'(TRIM_OVERRIDE_MIN), 16'(TRIM_OVERRIDE_MAX)));
  assign window_value = 10'(saturated(wdata, LOCK_WINDOW_LSB, LOCK_WINDOW_WIDTH, 16'(LOCK_WINDOW_MIN), 16'(LOCK_WINDOW_MAX)));
  assign table_value  = 4'(saturated(wdata, TRIM_TABLE_CODE_LSB, TRIM_TABLE_CODE_WIDTH, 16'(TRIM_TABLE_CODE_MIN),
                                     16'(TRIM_TABLE_CODE_MAX)));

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
      enable           <= CTRL_ENABLE_RESET;
      start            <= CTRL_START_RESET;
      relock_on_loss   <= CTRL_RELOCK_ON_LOSS_RESET;
      loss_clear       <= 1'b0;
      reference_clear  <= 1'b0;
      dac              <= BIAS_DAC_RESET;
      band_override_en <= BAND_OVERRIDE_ENABLE_RESET;
      band_override    <= BAND_OVERRIDE_RESET;
      trim_override_en <= TRIM_OVERRIDE_ENABLE_RESET;
      trim_override    <= TRIM_OVERRIDE_RESET;
      window           <= LOCK_WINDOW_RESET;
    end else begin
      start           <= write_ctrl && wdata[CTRL_START_LSB];
      loss_clear      <= write_status && wdata[STATUS_LOSS_OF_LOCK_LSB];
      reference_clear <= write_status && wdata[STATUS_REFERENCE_LOST_LSB];
      if (write_ctrl) begin
        enable         <= wdata[CTRL_ENABLE_LSB];
        relock_on_loss <= wdata[CTRL_RELOCK_ON_LOSS_LSB];
      end

      // the replica current moves the tank's amplitude and frequency, so it is never changed under a
      // running loop; with enable clear the sequencer goes idle on the same edge
      if (write_bias && (idle || !enable)) dac <= dac_value;

      if (write_band) begin
        band_override_en <= wdata[BAND_OVERRIDE_ENABLE_LSB];
        band_override    <= band_value;
      end
      if (write_trim) begin
        trim_override_en <= wdata[TRIM_OVERRIDE_ENABLE_LSB];
        trim_override    <= trim_value;
      end
      if (write_lock) window <= window_value;
    end
  end

  // trim table
  for (genvar entry = 0; entry < TRIM_TABLE_COUNT; entry++) begin : g_table
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) trim_table[entry*4 +: 4] <= TRIM_TABLE_CODE_RESET;
      else if (write_table && (addr[3:0] == 4'(entry))) trim_table[entry*4 +: 4] <= table_value;
    end
  end

  // read port
  logic [15:0] read_value;

  always_comb begin
    read_value = '0;
    case (addr)
      ADDR_CTRL: begin
        read_value[CTRL_ENABLE_LSB]         = enable;
        read_value[CTRL_RELOCK_ON_LOSS_LSB] = relock_on_loss;
      end
      ADDR_BIAS: read_value[BIAS_DAC_LSB +: 4] = dac;
      ADDR_BAND: begin
        read_value[BAND_BAND_LSB +: 4]         = band;
        read_value[BAND_OVERRIDE_ENABLE_LSB]   = band_override_en;
        read_value[BAND_OVERRIDE_LSB +: 4]     = band_override;
      end
      ADDR_TRIM: begin
        read_value[TRIM_TRIM_LSB +: 4]         = trim;
        read_value[TRIM_OVERRIDE_ENABLE_LSB]   = trim_override_en;
        read_value[TRIM_OVERRIDE_LSB +: 4]     = trim_override;
      end
      ADDR_LOCK: read_value[LOCK_WINDOW_LSB +: 10] = window;
      ADDR_STATUS: begin
        read_value[STATUS_SEARCHING_LSB]      = searching;
        read_value[STATUS_SEARCH_FAILED_LSB]  = search_failed;
        read_value[STATUS_LOCKED_LSB]         = locked;
        read_value[STATUS_LOSS_OF_LOCK_LSB]   = loss_of_lock;
        read_value[STATUS_REFERENCE_LOST_LSB] = reference_lost;
      end
      ADDR_COUNT: read_value[COUNT_COUNT_LSB +: 12] = last_count;
      default: if (table_selected) read_value[TRIM_TABLE_CODE_LSB +: 4] = table_entry;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rdata <= '0;
    else if (read) rdata <= read_value;
  end

endmodule
