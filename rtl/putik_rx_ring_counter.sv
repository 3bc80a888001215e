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
  // Johnson count of eight states, which needs no logic between its flops. In state 6 (1100) a
  // carry is registered for the middle three bits, and, when those read 7, a second one for the
  // top six, so that both step on the same edge out of state 7 and each carry drives few flops.
  // Whether the middle bits read 7 is itself held in a flop that steps with them. The upper bits
  // then change on one ring edge in eight, which the constraints allow for.
  logic [3:0] ring_low;
  logic [2:0] ring_high_mid;
  logic [5:0] ring_high_top;
  logic       ring_high_seven;
  logic       ring_carry, ring_carry_top;

  always_ff @(posedge ring_ck or posedge ring_clear)
    if (ring_clear) begin
      ring_low        <= '0;
      ring_high_mid   <= '0;
      ring_high_top   <= '0;
      ring_high_seven <= 1'b0;
      ring_carry      <= 1'b0;
      ring_carry_top  <= 1'b0;
    end else begin
      ring_low       <= {ring_low[2:0], !ring_low[3]};
      ring_carry     <= ring_low[2] && !ring_low[1];
      ring_carry_top <= ring_low[2] && !ring_low[1] && ring_high_seven;
      if (ring_carry) begin
        ring_high_mid   <= ring_high_mid + 1'b1;
        ring_high_seven <= ring_high_mid == 3'd6;
      end
      if (ring_carry_top) ring_high_top <= ring_high_top + 1'b1;
    end

  assign ring_count = {ring_high_top, ring_high_mid, johnson_value(ring_low)};

endmodule
