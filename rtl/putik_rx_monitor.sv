// putik receive forwarded-clock monitor

module putik_rx_monitor #(
  // The monitor counts ck2_rx periods over this many clk_local cycles, four a cycle.
  parameter int MONITOR_WINDOW = 8
) (
  input  logic       clk_local,
  input  logic       local_rst_n,
  input  logic [2:0] periods,
  input  logic       link_up,
  input  logic       start_changed,
  input  logic       lost_sync,
  output logic       monitor_fire,
  output logic       clock_hold,
  output logic       clean_toggle
);

  // A window of the monitor normally holds 4 * MONITOR_WINDOW periods of ck2_rx, one fewer or
  // one more near the beat of the two clocks, and one more either way from the synchroniser at
  // each end. It flags at three fewer, so 500 ppm between the clocks never fires it.
  localparam int MONITOR_FLAG_AT = 4 * MONITOR_WINDOW - 3;

  logic [2:0]  periods_last, periods_step;
  logic [3 * MONITOR_WINDOW - 1:0] steps;
  logic [6:0]  window_periods, window_next;
  logic [4:0]  monitor_fill;
  logic        clock_seen;

  assign periods_step = periods - periods_last;
  assign window_next  = window_periods + 7'(periods_step) - 7'(steps[3 * MONITOR_WINDOW - 1 -: 3]);

  // Sum the periods counted in each of the last MONITOR_WINDOW cycles, and fire while the sum
  // is at the flag level or below, once the window has filled after reset. The window starts
  // filling with the first period counted, because the transmitter holds the clock off for a
  // while after its reset, and that start is no loss.
  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      periods_last   <= '0;
      steps          <= '0;
      window_periods <= '0;
      monitor_fill   <= '0;
      monitor_fire   <= 1'b0;
      clock_seen     <= 1'b0;
    end else begin
      if (periods_step != 0) clock_seen <= 1'b1;
      periods_last   <= periods;
      steps          <= {steps[3 * MONITOR_WINDOW - 4:0], periods_step};
      window_periods <= window_next;
      if (clock_seen && monitor_fill != 5'(MONITOR_WINDOW + 3)) monitor_fill <= monitor_fill + 1'b1;
      monitor_fire   <= monitor_fill == 5'(MONITOR_WINDOW + 3) && window_next <= 7'(MONITOR_FLAG_AT);
    end

  // Hold rx_valid from the monitor's flag until the start word of the next wake has crossed
  // from the word domain, whatever came before it. Before alignment the control repeats the step
  // under way instead. Once the framing has marked itself lost and the flag has dropped, the hold
  // is released early, because the framing then keeps rx_valid low until the start word. The
  // framing's lost from before a start word still crosses for a while after it, so this early
  // release waits out the window after each start word.
  //
  // The flag stays high for a window after the clock is back, so for a window after the start
  // word only a new rise of the flag sets the hold again. The first window read after that began
  // with the first count sampled after the match. A rise from two cycles before the start word
  // crossed may belong to a stop after the match, so it keeps the hold, and the burst stays
  // invalid until the next wake.
  logic [1:0] fire_history;
  logic [4:0] rearm;
  logic       fire_rose, rose_since_match, broken;

  assign fire_rose        = monitor_fire && !fire_history[0];
  assign rose_since_match = fire_rose || (fire_history[0] && !fire_history[1]);

  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      clock_hold   <= 1'b1;
      fire_history <= '0;
      rearm        <= '0;
      broken       <= 1'b0;
      clean_toggle <= 1'b0;
    end else begin
      fire_history <= {fire_history[0], monitor_fire};
      if (rearm != 0) rearm <= rearm - 1'b1;

      // Report a clean window after each start word. The flag read on the last cycle of rearm
      // covers the counts sampled from the last clk_local edge before the match, because the
      // toggle and the counts each cross through two flops.
      if (start_changed)
        broken <= rose_since_match;
      else if (rearm != 0 && fire_rose)
        broken <= 1'b1;
      if (!start_changed && rearm == 5'd1 && !broken && !monitor_fire)
        clean_toggle <= !clean_toggle;

      if (!link_up)
        clock_hold <= 1'b0;
      else if (start_changed) begin
        rearm <= 5'(MONITOR_WINDOW);
        if (!rose_since_match) clock_hold <= 1'b0;
      end else if (rearm != 0 ? fire_rose : monitor_fire)
        clock_hold <= 1'b1;
      else if (rearm == 0 && lost_sync && !monitor_fire)
        clock_hold <= 1'b0;
    end

endmodule
