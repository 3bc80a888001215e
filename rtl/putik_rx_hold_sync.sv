// putik receive hold synchroniser

module putik_rx_hold_sync (
  input  logic clk,
  input  logic hold,
  output logic hold_sync
);

  logic meta;

  // The hold sets both flops at once, even while the word clock is stopped, so the first word
  // after a long stop already sees it, and it is released through the two flops. hold is high
  // in reset, which sets them while the word clock is held still.
  always_ff @(posedge clk or posedge hold)
    if (hold) {hold_sync, meta} <= 2'b11;
    else      {hold_sync, meta} <= {meta, 1'b0};

endmodule
