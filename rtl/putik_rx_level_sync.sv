// putik receive level synchroniser

module putik_rx_level_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] level,
  output logic [WIDTH-1:0] level_sync
);

  logic [WIDTH-1:0] meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {level_sync, meta} <= '0;
    else        {level_sync, meta} <= {meta, level};

endmodule
