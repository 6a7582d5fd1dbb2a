module aubclk_ctrl
  import aubclk_ctrl_pkg::*;
(
  input  logic        ref2,
  input  logic        rst_n,
  input  logic        fb2,

  input  logic        vlow,
  input  logic        vhigh,
  input  logic        vnear_low,
  input  logic        vnear_high,

  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  input  logic        read,
  output logic [15:0] rdata,

  output logic [14:0] therm,
  output logic [3:0]  dac,
  output logic [3:0]  trim,
  output logic        vco_en,
  output logic        cp_en,
  output logic        hold,
  output logic        lock,
  output logic        loss_of_lock
);

  logic rst_n_sync;

  aubclk_reset_sync u_reset_sync (
    .clk        (ref2),
    .rst_n      (rst_n),
    .rst_n_sync (rst_n_sync)
  );

  // fb2 domain, sampled by ref2 without a handshake
  logic [COUNT_BITS-1:0] gray;
  logic [COUNT_BITS-1:0] gray_sampled;
  logic [COUNT_BITS-1:0] fb_count;

  aubclk_gray_counter #(.WIDTH(COUNT_BITS)) u_gray_counter (
    .clk   (fb2),
    .rst_n (rst_n),
    .gray  (gray)
  );

  aubclk_sync #(.WIDTH(COUNT_BITS)) u_gray_sync (
    .clk   (ref2),
    .rst_n (rst_n_sync),
    .in    (gray),
    .out   (gray_sampled)
  );

  function automatic logic [COUNT_BITS-1:0] gray_to_binary(input logic [COUNT_BITS-1:0] code);
    logic [COUNT_BITS-1:0] value;
    value[COUNT_BITS-1] = code[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--) value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  assign fb_count = gray_to_binary(gray_sampled);

  // vctrl monitor levels
  logic [3:0] monitor;

  aubclk_sync #(.WIDTH(4)) u_monitor_sync (
    .clk   (ref2),
    .rst_n (rst_n_sync),
    .in    ({vnear_high, vnear_low, vhigh, vlow}),
    .out   (monitor)
  );

  // registers
  logic        enable, start, relock_on_loss, loss_clear;
  logic        band_override_en, trim_override_en;
  logic [3:0]  band_override, trim_override;
  logic [9:0]  window;
  logic [63:0] trim_table;
  logic        searching, search_failed, locked;
  logic [11:0] last_count;
  logic [3:0]  band;

  aubclk_regs u_regs (
    .clk              (ref2),
    .rst_n            (rst_n_sync),
    .addr             (addr),
    .wdata            (wdata),
    .write            (write),
    .read             (read),
    .rdata            (rdata),
    .searching        (searching),
    .search_failed    (search_failed),
    .locked           (locked),
    .loss_of_lock     (loss_of_lock),
    .last_count       (last_count),
    .band             (band),
    .trim             (trim),
    .enable           (enable),
    .start            (start),
    .relock_on_loss   (relock_on_loss),
    .loss_clear       (loss_clear),
    .dac              (dac),
    .band_override_en (band_override_en),
    .band_override    (band_override),
    .trim_override_en (trim_override_en),
    .trim_override    (trim_override),
    .window           (window),
    .trim_table       (trim_table)
  );

  aubclk_sequencer u_sequencer (
    .clk              (ref2),
    .rst_n            (rst_n_sync),
    .enable           (enable),
    .start            (start),
    .relock_on_loss   (relock_on_loss),
    .loss_clear       (loss_clear),
    .band_override_en (band_override_en),
    .band_override    (band_override),
    .trim_override_en (trim_override_en),
    .trim_override    (trim_override),
    .window           (window),
    .trim_table       (trim_table),
    .fb_count         (fb_count),
    .vlow             (monitor[0]),
    .vhigh            (monitor[1]),
    .near_low         (monitor[2]),
    .near_high        (monitor[3]),
    .band             (band),
    .trim             (trim),
    .vco_en           (vco_en),
    .cp_en            (cp_en),
    .hold             (hold),
    .searching        (searching),
    .search_failed    (search_failed),
    .locked           (locked),
    .loss_of_lock     (loss_of_lock),
    .last_count       (last_count)
  );

  // band code n turns n bank elements on
  for (genvar i = 0; i < 15; i++) begin : g_therm
    assign therm[i] = (4'(i) < band);
  end

  assign lock = locked;

endmodule
