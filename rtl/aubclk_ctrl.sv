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

  // fb2 domain, with its own reset release
  logic fb2_rst_n;

  aubclk_reset_sync u_fb2_reset_sync (
    .clk        (fb2),
    .rst_n      (rst_n),
    .rst_n_sync (fb2_rst_n)
  );

  // fb2 count, sampled by ref2 without a handshake
  logic [COUNT_BITS-1:0] gray;
  logic [COUNT_BITS-1:0] gray_sampled;
  logic [COUNT_BITS-1:0] fb_count;

  aubclk_gray_counter #(.WIDTH(COUNT_BITS)) u_gray_counter (
    .clk   (fb2),
    .rst_n (fb2_rst_n),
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

  // reference watchdog: fb2 listens for a beat that toggles on every ref2 edge
  logic beat;
  logic reference_missing;
  logic missing_sampled;

  always_ff @(posedge ref2 or negedge rst_n_sync) begin
    if (!rst_n_sync) beat <= 1'b0;
    else beat <= !beat;
  end

  aubclk_watchdog u_watchdog (
    .clk     (fb2),
    .rst_n   (fb2_rst_n),
    .beat    (beat),
    .missing (reference_missing)
  );

  aubclk_sync #(.WIDTH(1)) u_missing_sync (
    .clk   (ref2),
    .rst_n (rst_n_sync),
    .in    (reference_missing),
    .out   (missing_sampled)
  );

  // vctrl monitor levels
  logic [3:0] monitor;

  aubclk_sync #(.WIDTH(4)) u_monitor_sync (
    .clk   (ref2),
    .rst_n (rst_n_sync),
    .in    ({vnear_high, vnear_low, vhigh, vlow}),
    .out   (monitor)
  );

  // registers
  logic        enable, start, relock_on_loss, loss_clear, reference_clear;
  logic        band_override_en, trim_override_en;
  logic [3:0]  band_override, trim_override;
  logic [9:0]  window;
  logic [63:0] trim_table;
  logic        idle, searching, search_failed, locked, loss_sticky, reference_lost;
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
    .idle             (idle),
    .searching        (searching),
    .search_failed    (search_failed),
    .locked           (locked),
    .loss_of_lock     (loss_sticky),
    .reference_lost   (reference_lost),
    .last_count       (last_count),
    .band             (band),
    .trim             (trim),
    .enable           (enable),
    .start            (start),
    .relock_on_loss   (relock_on_loss),
    .loss_clear       (loss_clear),
    .reference_clear  (reference_clear),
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
    .reference_clear  (reference_clear),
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
    .reference_missing(missing_sampled),
    .band             (band),
    .trim             (trim),
    .vco_en           (vco_en),
    .cp_en            (cp_en),
    .hold             (hold),
    .idle             (idle),
    .searching        (searching),
    .search_failed    (search_failed),
    .locked           (locked),
    .loss_of_lock     (loss_sticky),
    .reference_lost   (reference_lost),
    .last_count       (last_count)
  );

  // band code n turns n bank elements on
  for (genvar i = 0; i < 15; i++) begin : g_therm
    assign therm[i] = (4'(i) < band);
  end

  // the ref2 domain stands still without its reference, so the watchdog drops lock directly
  assign lock         = locked && !reference_missing;
  assign loss_of_lock = loss_sticky || (reference_missing && vco_en);

endmodule
