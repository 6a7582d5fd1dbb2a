module aubclk_sequencer
  import aubclk_ctrl_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic                  enable,
  input  logic                  start,
  input  logic                  relock_on_loss,
  input  logic                  loss_clear,
  input  logic                  reference_clear,
  input  logic                  band_override_en,
  input  logic [3:0]            band_override,
  input  logic                  trim_override_en,
  input  logic [3:0]            trim_override,
  input  logic [9:0]            window,
  input  logic [63:0]           trim_table,

  input  logic [COUNT_BITS-1:0] fb_count,
  input  logic                  vlow,
  input  logic                  vhigh,
  input  logic                  near_low,
  input  logic                  near_high,
  input  logic                  reference_missing,

  output logic [3:0]            band,
  output logic [3:0]            trim,
  output logic                  vco_en,
  output logic                  cp_en,
  output logic                  hold,
  output logic                  idle,
  output logic                  searching,
  output logic                  search_failed,
  output logic                  locked,
  output logic                  loss_of_lock,
  output logic                  reference_lost,
  output logic [COUNT_BITS-1:0] last_count
);

  typedef enum logic [3:0] {
    IDLE,
    STARTUP,
    SETTLE,
    COUNT,
    ACQUIRE,
    VERDICT,
    LOCKED,
    LOST,
    FAILED
  } state_t;

  state_t                state;
  logic [9:0]            timer;
  logic [1:0]            bit_index;
  logic [COUNT_BITS-1:0] window_start;
  logic [9:0]            span;
  logic [3:0]            verdicts;
  logic                  override_run;
  logic                  seen_outer;
  logic                  seen_near;
  logic                  missing_seen;

  // window count against the ref2 cycles it spans
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS:0]   count_wide;
  logic [COUNT_BITS:0]   window_wide;
  logic                  fast;
  logic                  slow;
  logic                  drift_ok;
  logic                  keep_bit;

  assign count       = fb_count - window_start;
  assign count_wide  = {1'b0, count};
  assign window_wide = {{(COUNT_BITS - 9){1'b0}}, span};
  assign fast        = count_wide > window_wide + 1'b1;
  assign slow        = count_wide + 1'b1 < window_wide;
  assign drift_ok    = !fast && !slow;
  assign keep_bit    = count >= COUNT_BITS'(SEARCH_CYCLES - 1);

  logic timer_done;
  logic released;
  logic [3:0] trim_select;

  assign timer_done  = (timer == '0);
  assign released    = (state == ACQUIRE) || (state == VERDICT) || (state == LOCKED) || (state == LOST);
  assign trim_select = trim_override_en ? trim_override : trim_table[band*4 +: 4];

  // verdict, with the levels of this cycle included. Lock needs vctrl inside the inner
  // window as well, so a locked band keeps reach for drift before vmon flags a loss.
  logic outer_any;
  logic near_any;
  logic lock_ok;
  logic move_down;
  logic move_up;
  logic can_move_down;
  logic can_move_up;

  assign outer_any     = seen_outer || vlow || vhigh;
  assign near_any      = seen_near || near_low || near_high;
  assign lock_ok       = !outer_any && !near_any && drift_ok;
  assign move_down     = vlow || near_low || (!vhigh && !near_high && fast);
  assign move_up       = !move_down && (vhigh || near_high || slow);
  assign can_move_down = !override_run && (band != 4'd15);
  assign can_move_up   = !override_run && (band != 4'd0);

  // a stopped reference, as the fb2 watchdog saw it, counts once while the oscillator runs
  logic reference_event;
  logic loss_event;
  logic restart;

  assign reference_event = reference_missing && !missing_seen && vco_en;
  assign loss_event      = (state == LOCKED) && (vlow || vhigh || (timer_done && !drift_ok) || reference_event);
  assign restart         = (start && (state == IDLE || state == LOCKED || state == LOST || state == FAILED))
                        || ((loss_event || reference_event) && relock_on_loss);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      timer          <= '0;
      bit_index      <= '0;
      band           <= '0;
      trim           <= TRIM_TRIM_RESET;
      window_start   <= '0;
      span           <= LOCK_WINDOW_RESET;
      verdicts       <= '0;
      override_run   <= 1'b0;
      seen_outer     <= 1'b0;
      seen_near      <= 1'b0;
      search_failed  <= 1'b0;
      loss_of_lock   <= 1'b0;
      reference_lost <= 1'b0;
      missing_seen   <= 1'b0;
      last_count     <= '0;
    end else begin
      missing_seen <= reference_missing;

      if (loss_event) loss_of_lock <= 1'b1;
      else if (loss_clear) loss_of_lock <= 1'b0;

      if (reference_event) reference_lost <= 1'b1;
      else if (reference_clear) reference_lost <= 1'b0;

      if (released) trim <= trim_select;

      if (!enable) begin
        state <= IDLE;
      end else if (restart) begin
        state        <= STARTUP;
        timer        <= 10'(STARTUP_CYCLES - 1);
        bit_index    <= 2'd3;
        band         <= band_override_en ? band_override : 4'b1000;
        override_run <= band_override_en;
        verdicts     <= '0;
        if (start) begin
          search_failed <= 1'b0;
          if (!loss_event) loss_of_lock <= 1'b0;
          if (!reference_event) reference_lost <= 1'b0;
        end
      end else if (reference_event) begin
        state <= LOST;
      end else begin
        case (state)
          STARTUP: begin
            timer <= timer - 1'b1;
            if (timer_done) begin
              if (override_run) begin
                state <= ACQUIRE;
                timer <= 10'(ACQUIRE_CYCLES - 1);
              end else begin
                state <= SETTLE;
                timer <= 10'(SETTLE_CYCLES - 1);
              end
            end
          end

          SETTLE: begin
            timer <= timer - 1'b1;
            if (timer_done) begin
              state        <= COUNT;
              timer        <= 10'(SEARCH_CYCLES - 1);
              window_start <= fb_count;
            end
          end

          // binary search, a larger code is a lower frequency
          COUNT: begin
            timer <= timer - 1'b1;
            if (timer_done) begin
              last_count <= count;
              if (!keep_bit) band[bit_index] <= 1'b0;
              if (bit_index == 2'd0) begin
                state <= ACQUIRE;
                timer <= 10'(ACQUIRE_CYCLES - 1);
              end else begin
                band[bit_index - 1'b1] <= 1'b1;
                bit_index              <= bit_index - 1'b1;
                state                  <= SETTLE;
                timer                  <= 10'(SETTLE_CYCLES - 1);
              end
            end
          end

          ACQUIRE: begin
            timer <= timer - 1'b1;
            if (trim != trim_select) begin
              timer <= 10'(ACQUIRE_CYCLES - 1);
            end else if (timer_done) begin
              state        <= VERDICT;
              timer        <= window - 1'b1;
              span         <= window;
              window_start <= fb_count;
              seen_outer   <= 1'b0;
              seen_near    <= 1'b0;
            end
          end

          VERDICT: begin
            timer      <= timer - 1'b1;
            seen_outer <= outer_any;
            seen_near  <= near_any;
            if (trim != trim_select) begin
              state <= ACQUIRE;
              timer <= 10'(ACQUIRE_CYCLES - 1);
            end else if (timer_done) begin
              last_count   <= count;
              verdicts     <= verdicts + 1'b1;
              timer        <= window - 1'b1;
              span         <= window;
              window_start <= fb_count;
              seen_outer   <= 1'b0;
              seen_near    <= 1'b0;
              if (lock_ok) begin
                state <= LOCKED;
              end else if (verdicts == 4'(VERDICT_LIMIT - 1)) begin
                state <= FAILED;
              end else if (move_down) begin
                // the ends are judged in closed loop, and only the outer trip refuses them
                if (can_move_down) begin
                  band  <= band + 1'b1;
                  state <= ACQUIRE;
                  timer <= 10'(ACQUIRE_CYCLES - 1);
                end else if (vlow) begin
                  state <= FAILED;
                end else if (drift_ok && !outer_any) begin
                  state <= LOCKED;
                end
              end else if (move_up) begin
                if (can_move_up) begin
                  band  <= band - 1'b1;
                  state <= ACQUIRE;
                  timer <= 10'(ACQUIRE_CYCLES - 1);
                end else if (vhigh) begin
                  state <= FAILED;
                end else if (drift_ok && !outer_any) begin
                  state <= LOCKED;
                end
              end
            end
          end

          LOCKED: begin
            timer <= timer - 1'b1;
            if (loss_event) begin
              state <= LOST;
            end else if (trim != trim_select) begin
              state <= ACQUIRE;
              timer <= 10'(ACQUIRE_CYCLES - 1);
            end else if (timer_done) begin
              last_count   <= count;
              timer        <= window - 1'b1;
              span         <= window;
              window_start <= fb_count;
            end
          end

          FAILED: search_failed <= 1'b1;

          default: ;
        endcase
      end
    end
  end

  assign idle      = (state == IDLE) || (state == FAILED);
  assign vco_en    = !idle;
  assign cp_en     = released;
  assign hold      = !released;
  assign searching = (state == STARTUP) || (state == SETTLE) || (state == COUNT);
  assign locked    = (state == LOCKED);

endmodule
