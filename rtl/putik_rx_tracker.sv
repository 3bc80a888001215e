// putik receive drift tracker

module putik_rx_tracker #(
  parameter int TRACK_INTERVAL = 256,
  // A ring window timed on clk_local may differ from the reference window's length by this much.
  parameter int RING_TOLERANCE = 2
) (
  input  logic        clk_local,
  input  logic        local_rst_n,
  input  logic        trained,
  input  logic [5:0]  dly_e,
  input  logic [5:0]  dly_o,
  input  logic        monitor_fire,

  output logic        ring_request,
  input  logic        ring_done,
  input  logic        ring_en_sync,
  input  logic [11:0] ring_count,
  output logic [5:0]  ring_code,

  output logic        track_up,
  output logic        track_down,
  output logic        track_discard
);

  typedef enum logic [2:0] {T_OFF, T_STEP, T_REFERENCE, T_WAIT, T_MEASURE} track_state_t;

  track_state_t track_state;
  logic [11:0] ring_reference, ring_step, ring_band, ring_difference;
  logic [11:0] track_wait;
  logic [9:0]  ring_local, local_step, local_reference, local_expected;
  logic        ring_flagged, window_kept, ring_request_last;

  // A window is kept only if the monitor did not flag during it and its length on clk_local lies
  // within the tolerance of the reference window's, taken at training: a stopped forwarded clock
  // stretches the window and would read as a faster clock path. A steady offset of clk_local from
  // its nominal period changes every window alike. The first window has no length to compare
  // with, and the reference window must agree with it.
  assign local_expected = (track_state == T_REFERENCE) ? local_step : local_reference;
  assign window_kept = !ring_flagged && !monitor_fire
                       && (track_state == T_STEP
                           || ({1'b0, ring_local} + 11'(RING_TOLERANCE) >= {1'b0, local_expected}
                               && {1'b0, ring_local} <= {1'b0, local_expected} + 11'(RING_TOLERANCE)));

  // a window discarded while the tracker waits on it
  assign track_discard = ring_done && !window_kept && track_state != T_OFF && track_state != T_WAIT;

  assign ring_difference = (ring_count > ring_step) ? ring_count - ring_step : ring_step - ring_count;

  // Count the ring one code off the trained code, then at it, so that half the change of one
  // code sets the dead band. From then on a ring that runs faster than at training means the
  // receive clock path has sped up, and both delay codes step up by one, and the other way.
  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      track_state    <= T_OFF;
      ring_request   <= 1'b0;
      ring_code      <= 6'd32;
      ring_reference <= '0;
      ring_step      <= '0;
      ring_band      <= '0;
      track_wait     <= '0;
      track_up       <= 1'b0;
      track_down     <= 1'b0;
      ring_request_last <= 1'b0;
      ring_local      <= '0;
      local_step      <= '0;
      local_reference <= '0;
      ring_flagged    <= 1'b0;
    end else begin
      track_up   <= 1'b0;
      track_down <= 1'b0;
      if (ring_en_sync && ring_local != 10'h3FF) ring_local <= ring_local + 1'b1;
      if (monitor_fire) ring_flagged <= 1'b1;

      // every new request starts the window's timing afresh, long before ring_en rises
      ring_request_last <= ring_request;
      if (ring_request != ring_request_last) begin
        ring_local   <= '0;
        ring_flagged <= 1'b0;
      end

      case (track_state)
        T_OFF: begin
          ring_code <= dly_e;
          if (trained) begin
            ring_code    <= (dly_e == 6'd63) ? dly_e - 1'b1 : dly_e + 1'b1;
            ring_request <= !ring_request;
            track_state  <= T_STEP;
          end
        end

        // a discarded window is counted again
        T_STEP:
          if (ring_done && !window_kept)
            ring_request <= !ring_request;
          else if (ring_done) begin
            ring_step    <= ring_count;
            local_step   <= ring_local;
            ring_code    <= dly_e;
            ring_request <= !ring_request;
            track_state  <= T_REFERENCE;
          end

        // A reference window that disagrees with the first may be either one's fault, so both
        // are counted again.
        T_REFERENCE:
          if (ring_done && !window_kept) begin
            ring_code    <= (dly_e == 6'd63) ? dly_e - 1'b1 : dly_e + 1'b1;
            ring_request <= !ring_request;
            track_state  <= T_STEP;
          end else if (ring_done) begin
            local_reference <= ring_local;
            ring_reference <= ring_count;
            ring_band      <= (ring_difference < 12'd2) ? 12'd1 : ring_difference >> 1;
            track_wait     <= '0;
            track_state    <= T_WAIT;
          end

        T_WAIT: begin
          track_wait <= track_wait + 1'b1;
          if (track_wait == 12'(TRACK_INTERVAL - 1)) begin
            ring_code    <= dly_e;
            ring_request <= !ring_request;
            track_state  <= T_MEASURE;
          end
        end

        // a discarded window leaves the codes and waits for the next one
        T_MEASURE:
          if (ring_done) begin
            if (!window_kept) ;
            else if (ring_count > ring_reference + ring_band && dly_e != 6'd63 && dly_o != 6'd63)
              track_up <= 1'b1;
            else if (ring_count + ring_band < ring_reference && dly_e != 6'd0 && dly_o != 6'd0)
              track_down <= 1'b1;
            track_wait  <= '0;
            track_state <= T_WAIT;
          end

        default: track_state <= T_OFF;
      endcase
    end

endmodule
