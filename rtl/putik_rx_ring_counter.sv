// putik receive replica ring counter

module putik_rx_ring_counter
  import putik_rx_pkg::*;
(
  input  logic        ring_ck,
  input  logic        ring_clear,
  output logic [11:0] ring_count
);

  // Count ring edges, the low three bits at the ring's rate and the rest on registered carries,
  // because a 12-bit ripple of half adders is slower than the ring. The low bits run as a
  // Johnson count of eight states, which needs no logic between its flops. State 6 (1100) is
  // registered from state 5 (1110), and in state 6 a carry is registered for each group of
  // three upper bits whose lower groups all read 7, so that every group steps on the same edge
  // out of state 7. Each carry drives only its own group, so it needs no buffer tree. Whether
  // the groups read 7 is registered on every edge, two edges behind them at most, which is
  // long before the next state 6. No path at the ring's rate then holds more than one gate.
  logic [3:0] ring_low;
  logic [2:0] ring_high_mid, ring_high_top, ring_high_upper;
  logic       ring_high_mid_seven, ring_high_top_seven, ring_high_both_seven;
  logic       ring_carry_mid, ring_carry_top, ring_carry_upper;
  logic       ring_wrap;

  always_ff @(posedge ring_ck or posedge ring_clear)
    if (ring_clear) begin
      ring_low             <= '0;
      ring_high_mid        <= '0;
      ring_high_top        <= '0;
      ring_high_upper      <= '0;
      ring_high_mid_seven  <= 1'b0;
      ring_high_top_seven  <= 1'b0;
      ring_high_both_seven <= 1'b0;
      ring_wrap            <= 1'b0;
      ring_carry_mid       <= 1'b0;
      ring_carry_top       <= 1'b0;
      ring_carry_upper     <= 1'b0;
    end else begin
      ring_low             <= {ring_low[2:0], !ring_low[3]};
      ring_wrap            <= ring_low[1] && !ring_low[0];
      ring_carry_mid       <= ring_wrap;
      ring_carry_top       <= ring_wrap && ring_high_mid_seven;
      ring_carry_upper     <= ring_wrap && ring_high_both_seven;
      ring_high_mid_seven  <= ring_high_mid == 3'd7;
      ring_high_top_seven  <= ring_high_top == 3'd7;
      ring_high_both_seven <= ring_high_mid_seven && ring_high_top_seven;
      if (ring_carry_mid) ring_high_mid <= ring_high_mid + 1'b1;
      if (ring_carry_top) ring_high_top <= ring_high_top + 1'b1;
      if (ring_carry_upper) ring_high_upper <= ring_high_upper + 1'b1;
    end

  assign ring_count = {ring_high_upper, ring_high_top, ring_high_mid, johnson_value(ring_low)};

endmodule
