module aubclk_watchdog
  import aubclk_ctrl_pkg::*;
(
  input  logic clk,
  input  logic rst_n,
  input  logic beat,
  output logic missing
);

  localparam int QUIET_BITS  = $clog2(WATCHDOG_CYCLES + 1);
  localparam int RETURN_BITS = $clog2(WATCHDOG_RETURN + 1);

  logic                   beat_sync;
  logic                   beat_last;
  logic                   heard;
  logic [QUIET_BITS-1:0]  quiet;
  logic [RETURN_BITS-1:0] returned;

  aubclk_sync #(.WIDTH(1)) u_beat_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .in    (beat),
    .out   (beat_sync)
  );

  assign heard = beat_sync ^ beat_last;

  // missing is held for several heard beats after the reference returns, so that the ref2
  // domain, which restarts with the reference, samples it through its synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beat_last <= 1'b0;
      quiet     <= '0;
      returned  <= '0;
      missing   <= 1'b0;
    end else begin
      beat_last <= beat_sync;

      if (heard) quiet <= '0;
      else if (quiet != QUIET_BITS'(WATCHDOG_CYCLES)) quiet <= quiet + 1'b1;

      if (quiet == QUIET_BITS'(WATCHDOG_CYCLES)) begin
        missing  <= 1'b1;
        returned <= '0;
      end else if (missing && heard) begin
        returned <= returned + 1'b1;
        if (returned == RETURN_BITS'(WATCHDOG_RETURN - 1)) missing <= 1'b0;
      end
    end
  end

endmodule
