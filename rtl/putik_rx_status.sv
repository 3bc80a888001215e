// putik receive status

module putik_rx_status
  import putik_rx_pkg::*;
(
  input  logic        clk_local,
  input  logic        local_rst_n,
  input  logic [12:0] flag_set,
  input  logic        track_discard,
  input  logic [2:0]  shifted_sync,
  input  logic        clock_hold,
  input  logic        lost_sync,
  input  logic [15:0] status_clear,
  output logic [15:0] status
);

  // events that hold until the user clears them
  localparam logic [14:0] CLEARABLE = 15'(1 << CLOCK_LOST | 1 << IDLE_SHIFT | 1 << START_SHIFT
                                          | 1 << STEP_REPEATED | 1 << TRACK_DISCARD | 1 << TX_RESTART);

  logic [14:0] flags, raised;
  logic [2:0]  shifted_seen;

  // Take a shift from the datapath on every change of its crossed level, so that a datapath that
  // flips the level for each shift found raises the bit again after a clear.
  always_comb begin
    raised = 15'(flag_set);
    raised[IDLE_SHIFT]    = shifted_sync[0] != shifted_seen[0];
    raised[START_SHIFT]   = shifted_sync[1] != shifted_seen[1];
    raised[TX_RESTART]    = shifted_sync[2] != shifted_seen[2];
    raised[TRACK_DISCARD] = track_discard;
  end

  // Clear each event bit alone on its own bit of status_clear. An event in the clearing cycle
  // sets its bit, so a clear never loses an event that it did not read.
  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      flags        <= '0;
      shifted_seen <= '0;
    end else begin
      flags        <= (flags & ~(status_clear[14:0] & CLEARABLE)) | raised;
      shifted_seen <= shifted_sync;
    end

  // Bit 13 is live.
  assign status = {1'b0, flags[TX_RESTART], clock_hold || lost_sync, flags[12:0]};

endmodule
