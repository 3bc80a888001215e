// putik receive reset synchroniser

module putik_rx_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic sync_rst_n
);

  logic meta;

  // assert at once, release after two edges
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {sync_rst_n, meta} <= 2'b00;
    else        {sync_rst_n, meta} <= {meta, 1'b1};

endmodule
