// putik receive framing

module putik_rx_framing
  import putik_rx_pkg::*;
#(
  parameter logic [15:0] ALIGN_WORD = 16'h0B3D,
  parameter logic [15:0] START_WORD = 16'hD2B4,
  parameter logic [63:0] IDLE_SEQUENCE = 64'h0E1B_96E1_C3A5_5A3C,
  parameter int SETTLE_WORDS = 4,
  parameter int CHECK_WORDS = 16,
  parameter int SCAN_WORDS = 16,
  parameter int GATE_HOLD_WORDS = 2,
  parameter int SNIFF_HOLDOFF_WORDS = 6,
  parameter int WAKE_LIMIT_WORDS = 12,
  // The transmitter's guard words after each start word. The monitor's clean window and its
  // crossings reach the word domain at most 15 word clocks after the match, one before the
  // last guard word.
  parameter int GUARD_WORDS = 16
) (
  input  logic        rx_word_clk,
  input  logic        word_rst_n,
  input  logic [15:0] word_hold,

  input  logic        request_changed,
  input  logic [2:0]  command,
  output logic        acknowledge,
  input  logic [3:0]  even_ones,
  input  logic [3:0]  odd_ones,
  input  logic [3:0]  fails_e,
  input  logic [3:0]  fails_o,
  output logic [7:0]  ones_e,
  output logic [7:0]  ones_o,
  output logic [7:0]  errors_e,
  output logic [7:0]  errors_o,

  output logic        slip_toggle,
  output logic [1:0]  slip_count,

  input  logic        hold_word,
  input  logic        clean_changed,
  output logic        lost,
  output logic        start_toggle,
  output logic        idle_shift_toggle,
  output logic        start_shift_toggle,
  output logic        tx_restart_toggle,
  output logic        wake_offset,

  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic        gate
);

  logic [15:0] previous;
  logic [47:0] earlier;
  logic [3:0]  offset;
  logic [15:0] aligned;
  logic        match_found;
  logic [3:0]  match_at;

  // Shift by 0 to 15 bits into the previous word. Training and every idle bring the offset back
  // to 0 to 3 by slipping the gearbox, which keeps the latency; a larger offset lasts only from a
  // wake whose start word came at a new place to the next idle.
  always_comb begin
    logic [31:0] stream;
    stream  = {word_hold, previous};
    aligned = stream[16 - offset +: 16];
  end

  // Find the idle sequence at every bit shift of the last five raw words. At offset k its last
  // word is the word aligned at offset k, so the sequence at the present offset is found on the
  // same edge as the aligned word that ends it.
  logic        idle_found;
  logic [3:0]  idle_offset;

  always_comb begin
    logic [79:0] stream;
    stream      = {word_hold, previous, earlier};
    idle_found  = 1'b0;
    idle_offset = '0;
    for (int j = 16; j >= 1; j--)
      if (stream[j +: 64] == IDLE_SEQUENCE) begin
        idle_found  = 1'b1;
        idle_offset = 4'(16 - j);
      end
  end

  // Find the start word at every bit shift across the last word of ones and the word after it.
  // It begins with 0, so among ones it can only match at its own place, the lowest one.
  logic        start_found;
  logic [3:0]  start_offset;

  always_comb begin
    logic [31:0] stream;
    stream       = {word_hold, previous};
    start_found  = 1'b0;
    start_offset = '0;
    for (int j = 16; j >= 1; j--)
      if (stream[j +: 16] == START_WORD) begin
        start_found  = 1'b1;
        start_offset = 4'(16 - j);
      end
  end

  // find the alignment word at any of 16 places
  always_comb begin
    logic [31:0] stream;
    stream      = {word_hold, previous};
    match_found = 1'b0;
    match_at    = '0;
    for (int j = 15; j >= 0; j--)
      if (stream[j +: 16] == ALIGN_WORD) begin
        match_found = 1'b1;
        match_at    = j[3:0];
      end
  end

  // A word with a one below a zero, bit 0 first: neither all zeros, all ones, nor the zeros and
  // ones of a wake's edge. A quiet channel at the wake offset never reads one.
  function automatic logic scheduled(input logic [15:0] word);
    scheduled = |(word[14:0] & ~word[15:1]);
  endfunction

  typedef enum logic [3:0] {
    W_READY, W_SETTLE, W_MEASURE, W_CHECK, W_WATCH, W_QUIET,
    W_SEARCH, W_SLIP, W_VERIFY, W_LOCKED, W_DATA, W_SLEEP, W_WAKE, W_GUARD
  } word_state_t;

  word_state_t word_state;
  logic [2:0]  active;
  logic [5:0]  words;
  logic [3:0]  lock_at;
  logic [1:0]  lock_count;
  logic [1:0]  sniff;
  logic        clean, guard_wrong;
  logic [15:0] raw_word, mask;
  logic        data_run, relocking, match_last, scheduled_last;

  // Remove the scrambler from the registered word, so the XOR adds no register and stays off
  // the path from word_hold. The mask restarts with the first user word after each start word.
  putik_scrambler descrambler (
    .clk(rx_word_clk), .rst_n(word_rst_n), .restart(!data_run), .advance(1'b1), .mask
  );

  assign rx_word = raw_word ^ mask;

  always_ff @(posedge rx_word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      word_state  <= W_READY;
      active      <= '0;
      words       <= '0;
      previous    <= '0;
      earlier     <= '0;
      offset      <= '0;
      ones_e      <= '0;
      ones_o      <= '0;
      errors_e    <= '0;
      errors_o    <= '0;
      acknowledge <= 1'b0;
      slip_toggle <= 1'b0;
      slip_count  <= '0;
      lock_at     <= '0;
      lock_count  <= '0;
      sniff       <= '0;
      lost        <= 1'b0;
      start_toggle  <= 1'b0;
      clean         <= 1'b0;
      guard_wrong   <= 1'b0;
      idle_shift_toggle  <= 1'b0;
      start_shift_toggle <= 1'b0;
      tx_restart_toggle  <= 1'b0;
      raw_word    <= '0;
      data_run    <= 1'b0;
      relocking   <= 1'b0;
      match_last  <= 1'b0;
      scheduled_last <= 1'b0;
      rx_valid    <= 1'b0;
      gate        <= 1'b0;
      wake_offset <= 1'b0;
    end else begin
      previous  <= word_hold;
      earlier   <= {previous, earlier[47:16]};
      raw_word  <= aligned;
      words     <= words + 1'b1;
      data_run  <= word_state == W_DATA;
      match_last <= match_found;
      scheduled_last <= scheduled(raw_word);

      case (word_state)
        W_READY:
          if (request_changed) begin
            active     <= command;
            words      <= '0;
            word_state <= W_SETTLE;
          end

        W_SETTLE:
          if (words == SETTLE_WORDS - 1) begin
            words    <= '0;
            ones_e   <= '0;
            ones_o   <= '0;
            errors_e <= '0;
            errors_o <= '0;
            case (active)
              CMD_MEASURE, CMD_SCAN: word_state <= W_MEASURE;
              CMD_CHECK:   word_state <= W_CHECK;
              CMD_WATCH:   word_state <= W_WATCH;
              CMD_QUIET:   word_state <= W_QUIET;
              CMD_ALIGN: begin
                offset     <= '0;
                lock_count <= '0;
                word_state <= W_SEARCH;
              end
              default:     word_state <= W_READY;
            endcase
          end

        // count ones over 64 decisions of each amplifier, or over SCAN_WORDS words for a scan
        W_MEASURE: begin
          ones_e <= ones_e + 8'(even_ones);
          ones_o <= ones_o + 8'(odd_ones);
          if (words == ((active == CMD_SCAN) ? 6'(SCAN_WORDS - 1) : 6'd7)) begin
            acknowledge <= !acknowledge;
            word_state  <= W_READY;
          end
        end

        // count checker errors, saturating
        W_CHECK: begin
          errors_e <= (errors_e + fails_e < errors_e) ? 8'hFF : errors_e + fails_e;
          errors_o <= (errors_o + fails_o < errors_o) ? 8'hFF : errors_o + fails_o;
          if (words == CHECK_WORDS - 1) begin
            acknowledge <= !acknowledge;
            word_state  <= W_READY;
          end
        end

        // wait for the first decision of 1
        W_WATCH:
          if (word_hold != 0) begin
            acknowledge <= !acknowledge;
            word_state  <= W_READY;
          end

        // wait for four quiet words in a row
        W_QUIET: begin
          if (word_hold != 0) words <= '0;
          else if (words == 6'd3) begin
            acknowledge <= !acknowledge;
            word_state  <= W_READY;
          end
        end

        // hold one place of the alignment word for three words
        W_SEARCH: begin
          if (!match_found) begin
            lock_count <= '0;
            if (relocking) begin
              relocking  <= 1'b0;
              word_state <= W_DATA;
            end
          end
          else if (lock_count == 0 || match_at != lock_at) begin
            lock_at    <= match_at;
            lock_count <= 2'd1;
          end else if (lock_count == 2'd2) begin
            slip_count  <= 2'((5'(match_at) + 5'd3) >> 2);
            offset      <= {2'b00, 2'(4'd4 - match_at)};
            slip_toggle <= !slip_toggle;
            words       <= '0;
            word_state  <= W_SLIP;
          end else
            lock_count <= lock_count + 1'b1;
        end

        // wait out the slips, then check the aligned word twice
        W_SLIP:
          if (words == 6'd2) begin
            words      <= '0;
            word_state <= W_VERIFY;
          end

        W_VERIFY:
          if (aligned != ALIGN_WORD) begin
            lock_count <= '0;
            offset     <= '0;
            relocking  <= 1'b0;
            if (relocking) word_state <= W_DATA;
            else           word_state <= W_SEARCH;
          end else if (words == 6'd1)
            word_state <= W_LOCKED;

        // Take the start word at the locked offset and the guard words after it, as after a
        // wake. Any other word restarts the search, so the align step's time-out catches a
        // missing start word. A relock after a transmitter restart acknowledges nothing.
        W_LOCKED:
          if (aligned == START_WORD) begin
            if (relocking) tx_restart_toggle <= !tx_restart_toggle;
            else           acknowledge <= !acknowledge;
            relocking    <= 1'b0;
            start_toggle <= !start_toggle;
            clean        <= 1'b0;
            guard_wrong  <= 1'b0;
            words        <= '0;
            word_state   <= W_GUARD;
          end else if (aligned != ALIGN_WORD) begin
            lock_count <= '0;
            offset     <= relocking ? offset : '0;
            relocking  <= 1'b0;
            if (relocking) word_state <= W_DATA;
            else           word_state <= W_SEARCH;
          end

        // Drop valid with the last word of the idle sequence, found at any bit shift. A sequence
        // at another shift than the present one means that the forwarded clock lost cycles since
        // the last idle: flag it, and take the new offset. While the monitor's hold stands, the
        // words are not valid.
        W_DATA: begin
          rx_valid <= !lost && !hold_word;
          if (hold_word) lost <= 1'b1;

          // With the framing lost, look for the alignment words, because a restarted
          // transmitter sends them after its schedule. The last word's match keeps the
          // comparators off this path.
          if (lost && !idle_found && match_last) begin
            lock_count <= '0;
            relocking  <= 1'b1;
            word_state <= W_SEARCH;
          end

          // With the framing lost, an idle sequence cut by the stop is never found, so take a
          // whole word of ones as the wake and look for the start word.
          if (lost && !idle_found && aligned == 16'hFFFF) begin
            relocking  <= 1'b0;
            words      <= '0;
            word_state <= W_WAKE;
          end
          if (idle_found) begin
            if (idle_offset != offset) idle_shift_toggle <= !idle_shift_toggle;
            offset      <= idle_offset;
            rx_valid    <= 1'b0;
            gate        <= 1'b1;
            wake_offset <= 1'b1;
            sniff       <= '0;
            words       <= '0;
            word_state  <= W_SLEEP;

            // Bring an offset of 4 or more back to 0 to 3 by slipping the gearbox 1 to 3 nibbles,
            // while the channel is quiet.
            if (idle_offset > 4'd3) begin
              slip_count  <= 2'((5'd19 - 5'(idle_offset)) >> 2);
              offset      <= 4'(idle_offset + 4'(((5'd19 - 5'(idle_offset)) >> 2) << 2));
              slip_toggle <= !slip_toggle;
            end
          end
        end

        // Open the clocks for two words in every four. The word boundary can fall anywhere in
        // the ungated span, and two words hold one whole aligned word wherever it falls.
        W_SLEEP: begin
          rx_valid <= 1'b0;
          if (hold_word) lost <= 1'b1;
          sniff    <= sniff + 1'b1;
          if (words == 6'h3F) words <= words;
          gate <= (words < GATE_HOLD_WORDS) || !(sniff == 2'd3 || sniff == 2'd0);

          // Two words in a row of the restarted transmitter's schedule ungate the receiver with
          // the held codes, with the framing lost. A wake's edge may show here too, and its ones
          // then take the framing to the wake.
          if (words >= SNIFF_HOLDOFF_WORDS + 2 && scheduled_last && scheduled(raw_word)) begin
            gate        <= 1'b0;
            wake_offset <= 1'b0;
            lost        <= 1'b1;
            words       <= '0;
            word_state  <= W_DATA;
          end

          // Judge words only once the wake offset and a fresh sniff have reached them, because a
          // word sampled before the offset lands can read a quiet channel as ones.
          if (words >= SNIFF_HOLDOFF_WORDS && aligned == 16'hFFFF) begin
            gate        <= 1'b0;
            wake_offset <= 1'b0;
            words       <= '0;
            word_state  <= W_WAKE;
          end
        end

        // Wait for the start word at any shift, and sleep again if it has not come within the
        // limit. The first wake words are still decided with the wake offset, so a stray zero
        // among them is no reason to sleep. The start word re-establishes the framing, whatever
        // was lost before it: its place sets the offset, a new place is flagged, and its toggle
        // releases the monitor's hold on clk_local and starts its clean window.
        W_WAKE: begin
          rx_valid <= 1'b0;
          if (hold_word) lost <= 1'b1;
          if (start_found) begin
            if (start_offset != offset) start_shift_toggle <= !start_shift_toggle;
            offset       <= start_offset;
            lost         <= 1'b0;
            start_toggle <= !start_toggle;
            clean        <= 1'b0;
            guard_wrong  <= 1'b0;
            words        <= '0;
            word_state   <= W_GUARD;
          end else if (words == 6'(WAKE_LIMIT_WORDS - 1)) begin
            gate        <= 1'b1;
            wake_offset <= 1'b1;
            sniff       <= '0;
            words       <= '0;
            word_state  <= W_SLEEP;
          end
        end

        // Take the guard words as framing. The first user word is valid only when the monitor
        // has reported a clean window since the match, every guard word was the alignment word
        // at the new offset, and no hold stands. Otherwise the burst stays invalid until the
        // next wake. A hold that the start word releases falls within the guard words.
        W_GUARD: begin
          rx_valid <= 1'b0;
          if (clean_changed) clean <= 1'b1;
          if (aligned != ALIGN_WORD) guard_wrong <= 1'b1;
          if (words == 6'(GUARD_WORDS - 1)) begin
            lost       <= !(clean || clean_changed) || guard_wrong || aligned != ALIGN_WORD || hold_word;
            word_state <= W_DATA;
          end
        end

        default: word_state <= W_READY;
      endcase
    end

endmodule
