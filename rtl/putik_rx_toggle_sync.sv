// putik receive toggle synchroniser

module putik_rx_toggle_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic toggle,
  output logic seen,
  output logic changed
);

  logic meta, sync;

  // The third flop holds the level last taken, and a new level against it marks one event.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {seen, sync, meta} <= 3'b000;
    else        {seen, sync, meta} <= {sync, meta, toggle};

  assign changed = sync != seen;

endmodule
