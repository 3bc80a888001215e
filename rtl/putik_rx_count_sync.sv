// putik receive period count crossing

module putik_rx_count_sync
  import putik_rx_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] count,
  output logic [2:0] value
);

  logic [3:0] meta, sync;

  // The count is a Johnson code, whose states differ in one bit from each to the next, so two
  // flops take it without a false value.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {sync, meta} <= '0;
    else        {sync, meta} <= {meta, count};

  assign value = johnson_value(sync);

endmodule
