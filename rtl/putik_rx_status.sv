// putik receive status

module putik_rx_status
  import putik_rx_pkg::*;
(
  input  logic        clk_local,
  input  logic        local_rst_n,
  input  logic [12:0] flag_set,
  input  logic        track_discard,
  input  logic [1:0]  shifted_sync,
  input  logic        clock_hold,
  input  logic        lost_sync,
  output logic [15:0] status
);

  logic [12:0] flags;
  logic        track_discarded;

  // hold every event until reset
  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      flags           <= '0;
      track_discarded <= 1'b0;
    end else begin
      flags <= flags | flag_set;
      if (track_discard) track_discarded <= 1'b1;
    end

  // Bits 9 and 10 come from the datapath, bit 13 is live, and the rest hold until reset.
  assign status = {2'b00, clock_hold || lost_sync, track_discarded, flags[STEP_REPEATED], shifted_sync,
                   flags[CLOCK_LOST:0]};

endmodule
