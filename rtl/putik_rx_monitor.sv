// putik receive forwarded-clock monitor

module putik_rx_monitor #(
  // The monitor counts ck2_rx periods over this many clk_local cycles, four a cycle.
  parameter int MONITOR_WINDOW = 8
) (
  input  logic       clk_local,
  input  logic       local_rst_n,
  input  logic [2:0] periods,
  input  logic       link_up,
  input  logic       lost_sync,
  output logic       monitor_fire,
  output logic       clock_hold
);

  // A window of the monitor normally holds 4 * MONITOR_WINDOW periods of ck2_rx, one fewer or
  // one more near the beat of the two clocks, and one more either way from the synchroniser at
  // each end. It flags at three fewer, so 500 ppm between the clocks never fires it.
  localparam int MONITOR_FLAG_AT = 4 * MONITOR_WINDOW - 3;

  logic [2:0]  periods_last, periods_step;
  logic [3 * MONITOR_WINDOW - 1:0] steps;
  logic [6:0]  window_periods, window_next;
  logic [4:0]  monitor_fill;

  assign periods_step = periods - periods_last;
  assign window_next  = window_periods + 7'(periods_step) - 7'(steps[3 * MONITOR_WINDOW - 1 -: 3]);

  // Sum the periods counted in each of the last MONITOR_WINDOW cycles, and fire while the sum
  // is at the flag level or below, once the window has filled after reset.
  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      periods_last   <= '0;
      steps          <= '0;
      window_periods <= '0;
      monitor_fill   <= '0;
      monitor_fire   <= 1'b0;
    end else begin
      periods_last   <= periods;
      steps          <= {steps[3 * MONITOR_WINDOW - 4:0], periods_step};
      window_periods <= window_next;
      if (monitor_fill != 5'(MONITOR_WINDOW + 3)) monitor_fill <= monitor_fill + 1'b1;
      monitor_fire   <= monitor_fill == 5'(MONITOR_WINDOW + 3) && window_next <= 7'(MONITOR_FLAG_AT);
    end

  // Hold rx_valid from the monitor's flag until the datapath has taken it, which it keeps until
  // the next start word re-establishes the framing. Before alignment the control repeats the
  // step under way instead.
  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n)      clock_hold <= 1'b1;
    else if (!link_up)     clock_hold <= 1'b0;
    else if (monitor_fire) clock_hold <= 1'b1;
    else if (lost_sync)    clock_hold <= 1'b0;

endmodule
