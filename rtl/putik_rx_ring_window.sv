// putik receive replica ring window

module putik_rx_ring_window #(
  parameter int RING_WINDOW_WORDS = 256,
  parameter int RING_SETTLE_WORDS = 2
) (
  input  logic rx_word_clk,
  input  logic word_rst_n,
  input  logic ring_request_changed,
  output logic ring_acknowledge,
  output logic ring_clear,
  output logic ring_en
);

  logic       ring_busy;
  logic [9:0] ring_words;

  // The count is cleared one word before the ring starts, and is held from the end of the
  // window until the next request, so the control domain reads it while it cannot change.
  always_ff @(posedge rx_word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      ring_acknowledge <= 1'b0;
      ring_busy        <= 1'b0;
      ring_clear       <= 1'b1;
      ring_words       <= '0;
      ring_en          <= 1'b0;
    end else begin
      if (!ring_busy) begin
        if (ring_request_changed) begin
          ring_busy  <= 1'b1;
          ring_clear <= 1'b1;
          ring_words <= '0;
        end
      end else begin
        ring_words <= ring_words + 1'b1;
        if (ring_words == 10'd0) begin
          ring_clear <= 1'b0;
          ring_en    <= 1'b1;
        end
        if (ring_words == 10'(RING_WINDOW_WORDS)) ring_en <= 1'b0;
        if (ring_words == 10'(RING_WINDOW_WORDS + RING_SETTLE_WORDS)) begin
          ring_acknowledge <= !ring_acknowledge;
          ring_busy        <= 1'b0;
        end
      end
    end

endmodule
