// putik receive logic

module putik_rx #(
  parameter logic [15:0] ALIGN_WORD = 16'h0B3D,
  parameter logic [15:0] START_WORD = 16'hD2B4,
  parameter logic [63:0] IDLE_SEQUENCE = 64'h0E1B_96E1_C3A5_5A3C,
  // The DAC steps about 2 mV a code, so 15 codes move a threshold about 30 mV.
  parameter int WAKE_OFFSET_CODES = 15,
  parameter int SETTLE_WORDS = 4,
  parameter int CHECK_WORDS = 16,
  parameter int SCAN_WORDS = 16,
  parameter int GATE_HOLD_WORDS = 2,
  parameter int SNIFF_HOLDOFF_WORDS = 6,
  parameter int WAKE_LIMIT_WORDS = 12,
  parameter int TRIM_LIMIT = 1024,
  parameter int PRBS_LIMIT = 4096,
  parameter int SWEEP_LIMIT = 3072,
  parameter int RETRIM_LIMIT = 6144,
  parameter int ALIGN_LIMIT = 1024,
  parameter int RING_WINDOW_WORDS = 256,
  parameter int RING_SETTLE_WORDS = 2,
  parameter int TRACK_INTERVAL = 256,
  // The monitor counts ck2_rx periods over this many clk_local cycles, four a cycle.
  parameter int MONITOR_WINDOW = 8,
  // A ring window timed on clk_local may differ from its length in word clocks by this much.
  parameter int RING_TOLERANCE = 2
) (
  input  logic        ck2_rx,
  input  logic [3:0]  rxd,
  output logic        rx_word_clk,
  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic        gate,

  output logic [5:0]  trim_e,
  output logic [5:0]  trim_o,
  output logic [5:0]  dly_e,
  output logic [5:0]  dly_o,

  input  logic        ring_ck,
  output logic        ring_en,
  output logic [5:0]  ring_code,

  input  logic        clk_local,
  input  logic        rst_n,
  output logic [15:0] status
);

  localparam logic [2:0] CMD_MEASURE = 3'd1;
  localparam logic [2:0] CMD_CHECK   = 3'd2;
  localparam logic [2:0] CMD_WATCH   = 3'd3;
  localparam logic [2:0] CMD_QUIET   = 3'd4;
  localparam logic [2:0] CMD_ALIGN   = 3'd5;
  localparam logic [2:0] CMD_SCAN    = 3'd6;

  // status bits
  localparam int TRAINED        = 0;
  localparam int RESTART        = 1;
  localparam int TRIM_TIMEOUT   = 2;
  localparam int PRBS_TIMEOUT   = 3;
  localparam int SWEEP_TIMEOUT  = 4;
  localparam int NO_EYE         = 5;
  localparam int RETRIM_TIMEOUT = 6;
  localparam int ALIGN_TIMEOUT  = 7;
  localparam int CLOCK_LOST     = 8;
  localparam int IDLE_SHIFT     = 9;
  localparam int START_SHIFT    = 10;
  localparam int STEP_REPEATED  = 11;
  localparam int TRACK_DISCARD  = 12;
  localparam int RESYNC         = 13;

  // A window of the monitor normally holds 4 * MONITOR_WINDOW periods of ck2_rx, one fewer or
  // one more near the beat of the two clocks, and one more either way from the synchroniser at
  // each end. It flags at three fewer, so 500 ppm between the clocks never fires it.
  localparam int MONITOR_FLAG_AT = 4 * MONITOR_WINDOW - 3;

  // position of a Johnson state in its cycle of eight
  function automatic logic [2:0] johnson_value(input logic [3:0] code);
    logic [2:0] ones;
    ones = 3'(code[0]) + 3'(code[1]) + 3'(code[2]) + 3'(code[3]);
    johnson_value = code[3] ? 3'(4'd8 - {1'b0, ones}) : ones;
  endfunction

  // handshake between control and datapath
  logic        request;
  logic [2:0]  command;
  logic        acknowledge;
  logic [7:0]  ones_e, ones_o;
  logic [7:0]  errors_e, errors_o;
  logic        wake_offset;

  // nibble slips from the word domain
  logic        slip_toggle;
  logic [1:0]  slip_count;

  // 4:16 gearbox on ck2_rx

  logic        ck2_rst_n, ck2_sync;
  logic [1:0]  nibble_count;
  logic [11:0] assemble;
  logic [15:0] word_hold;
  logic        slip_sample, slip_seen;
  logic [1:0]  slip_count_sample, slips_left;
  logic        word_clock_n;
  logic [3:0]  ck2_periods;

  always_ff @(posedge ck2_rx or negedge rst_n)
    if (!rst_n) {ck2_rst_n, ck2_sync} <= 2'b00;
    else        {ck2_rst_n, ck2_sync} <= {ck2_sync, 1'b1};

  // The word register loads two ck2_rx cycles before rx_word_clk rises, so the word domain
  // samples it with two ck2_rx periods of setup and two of hold.
  always_ff @(posedge ck2_rx or negedge ck2_rst_n)
    if (!ck2_rst_n) begin
      nibble_count <= '0;
      assemble     <= '0;
      word_hold    <= '0;
      slip_sample  <= 1'b0;
      slip_count_sample <= '0;
      slip_seen    <= 1'b0;
      slips_left   <= '0;
      word_clock_n <= 1'b1;
      ck2_periods  <= '0;
    end else begin
      assemble  <= {rxd, assemble[11:4]};

      // Count every period of ck2_rx for the clock monitor in a Johnson code, whose states differ
      // in one bit from each to the next, so clk_local can sample it through two flops. Slips
      // stop the nibble counter but not this count.
      ck2_periods <= {ck2_periods[2:0], !ck2_periods[3]};

      // Sample the slip request before it is used, because the word clock reaches its
      // registers late through the divider and its tree, which leaves no time for logic.
      slip_sample       <= slip_toggle;
      slip_count_sample <= slip_count;
      slip_seen         <= slip_sample;

      if (slip_sample != slip_seen)
        slips_left <= slip_count_sample;
      else if (slips_left != 0)
        slips_left <= slips_left - 1'b1;

      if (slips_left == 0) begin
        nibble_count <= nibble_count + 1'b1;
        word_clock_n <= nibble_count == 2'd3 || nibble_count == 2'd0;
        if (nibble_count == 2'd3) word_hold <= {rxd, assemble};
      end
    end

  // Keep the word clock low-true in its register. High-true it would equal the nibble counter's
  // top bit, synthesis would merge the two, and a clock that also feeds logic stops the clock
  // tree builder.
  assign rx_word_clk = !word_clock_n;

  // datapath on rx_word_clk

  logic        word_rst_n, word_sync;
  logic [15:0] previous;
  logic [47:0] earlier;
  logic [3:0]  offset;
  logic [15:0] aligned;
  logic [7:0]  even_bits, odd_bits;
  logic [3:0]  even_ones, odd_ones;
  logic [6:0]  history_e, history_o;
  logic [6:0]  history_e_next, history_o_next;
  logic [2:0]  zeros_e, zeros_o;
  logic [2:0]  zeros_e_next, zeros_o_next;
  logic [3:0]  fails_e, fails_o;
  logic        match_found;
  logic [3:0]  match_at;

  always_ff @(posedge rx_word_clk or negedge rst_n)
    if (!rst_n) {word_rst_n, word_sync} <= 2'b00;
    else        {word_rst_n, word_sync} <= {word_sync, 1'b1};

  // split the amplifiers
  always_comb
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = word_hold[2 * i];
      odd_bits[i]  = word_hold[2 * i + 1];
    end

  // Count ones in a balanced tree, since a chain of adders is too slow behind the word register.
  function automatic logic [3:0] ones_of(input logic [7:0] bits);
    logic [1:0] pairs [4];
    for (int i = 0; i < 4; i++) pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    ones_of = 4'({1'b0, pairs[0]} + {1'b0, pairs[1]}) + 4'({1'b0, pairs[2]} + {1'b0, pairs[3]});
  endfunction

  assign even_ones = ones_of(even_bits);
  assign odd_ones  = ones_of(odd_bits);

  // Check one amplifier's bits against x^7 + x^6 + 1. A run of seven zeros counts as an error
  // too, because PRBS7 never holds one and a quiet channel would otherwise lock the checker.
  // Every bit is judged at once from the history and the word, to keep the path short.
  task automatic check_bits(input logic [7:0] bits, input logic [6:0] history_in,
                            input logic [2:0] zeros_in, output logic [6:0] history_out,
                            output logic [2:0] zeros_out, output logic [3:0] fails);
    logic [14:0] stream;
    logic [7:0]  failed;
    logic        quiet;

    // oldest bit first
    for (int k = 0; k < 7; k++) stream[k] = history_in[6 - k];
    stream[14:7] = bits;

    for (int i = 0; i < 8; i++) begin
      quiet = (i >= 6) ? stream[i + 1 +: 7] == 7'd0
                       : (bits & 8'((1 << (i + 1)) - 1)) == 8'd0 && 32'(zeros_in) >= 6 - i;
      failed[i] = (bits[i] != (stream[i] ^ stream[i + 1])) || quiet;
    end
    fails = ones_of(failed);

    for (int k = 0; k < 7; k++) history_out[6 - k] = stream[k + 8];

    // zeros since the last one, held at 7
    zeros_out = 3'd7;
    for (int i = 0; i < 8; i++)
      if (bits[i]) zeros_out = 3'(7 - i);
  endtask

  always_comb begin
    check_bits(even_bits, history_e, zeros_e, history_e_next, zeros_e_next, fails_e);
    check_bits(odd_bits, history_o, zeros_o, history_o_next, zeros_o_next, fails_o);
  end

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

  // The monitor's hold, set at once by clock_hold even while the word clock is stopped, so the
  // first word after a long stop already sees it, and released through two flops. It enters
  // rx_valid's register as a synchronous input, so rx_valid changes only on a word clock edge.
  // clock_hold is high in reset, which sets these flops while the word clock is held still.
  logic        hold_meta, hold_word;
  logic        clock_hold;

  always_ff @(posedge rx_word_clk or posedge clock_hold)
    if (clock_hold) {hold_word, hold_meta} <= 2'b11;
    else            {hold_word, hold_meta} <= {hold_meta, 1'b0};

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

  typedef enum logic [3:0] {
    W_READY, W_SETTLE, W_MEASURE, W_CHECK, W_WATCH, W_QUIET,
    W_SEARCH, W_SLIP, W_VERIFY, W_LOCKED, W_DATA, W_SLEEP, W_WAKE
  } word_state_t;

  word_state_t word_state;
  logic        request_meta, request_sync, request_seen;
  logic [2:0]  active;
  logic [5:0]  words;
  logic [3:0]  lock_at;
  logic [1:0]  lock_count;
  logic [1:0]  sniff;
  logic        lost;
  logic        idle_shifted, start_shifted;

  // take a command
  always_ff @(posedge rx_word_clk or negedge word_rst_n)
    if (!word_rst_n) {request_seen, request_sync, request_meta} <= 3'b000;
    else             {request_seen, request_sync, request_meta} <= {request_sync, request_meta, request};

  always_ff @(posedge rx_word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      word_state  <= W_READY;
      active      <= '0;
      words       <= '0;
      previous    <= '0;
      earlier     <= '0;
      offset      <= '0;
      history_e   <= '0;
      history_o   <= '0;
      zeros_e     <= '0;
      zeros_o     <= '0;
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
      idle_shifted  <= 1'b0;
      start_shifted <= 1'b0;
      rx_word     <= '0;
      rx_valid    <= 1'b0;
      gate        <= 1'b0;
      wake_offset <= 1'b0;
    end else begin
      previous  <= word_hold;
      earlier   <= {previous, earlier[47:16]};
      history_e <= history_e_next;
      history_o <= history_o_next;
      zeros_e   <= zeros_e_next;
      zeros_o   <= zeros_o_next;
      rx_word   <= aligned;
      words     <= words + 1'b1;

      case (word_state)
        W_READY:
          if (request_sync != request_seen) begin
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
          if (!match_found) lock_count <= '0;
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
            word_state <= W_SEARCH;
          end else if (words == 6'd1)
            word_state <= W_LOCKED;

        // the first word that is not the alignment word is data
        W_LOCKED:
          if (aligned != ALIGN_WORD) begin
            rx_valid    <= !hold_word;
            lost        <= hold_word;
            acknowledge <= !acknowledge;
            word_state  <= W_DATA;
          end

        // Drop valid with the last word of the idle sequence, found at any bit shift. A sequence
        // at another shift than the present one means that the forwarded clock lost cycles since
        // the last idle: flag it, and take the new offset. While the monitor's hold stands, the
        // words are not valid.
        W_DATA: begin
          rx_valid <= !lost && !hold_word;
          if (hold_word) lost <= 1'b1;

          // With the framing lost, an idle sequence cut by the stop is never found, so take a
          // whole word of ones as the wake and look for the start word.
          if (lost && !idle_found && aligned == 16'hFFFF) begin
            words      <= '0;
            word_state <= W_WAKE;
          end
          if (idle_found) begin
            if (idle_offset != offset) idle_shifted <= 1'b1;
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
        // among them is no reason to sleep. The start word re-establishes the framing: its place
        // sets the offset, a new place is flagged, and the monitor's hold ends here.
        W_WAKE: begin
          rx_valid <= 1'b0;
          if (hold_word) lost <= 1'b1;
          if (start_found) begin
            if (start_offset != offset) start_shifted <= 1'b1;
            offset     <= start_offset;
            lost       <= hold_word;
            word_state <= W_DATA;
          end else if (words == 6'(WAKE_LIMIT_WORDS - 1)) begin
            gate        <= 1'b1;
            wake_offset <= 1'b1;
            sniff       <= '0;
            words       <= '0;
            word_state  <= W_SLEEP;
          end
        end

        default: word_state <= W_READY;
      endcase
    end

  // replica ring window on rx_word_clk

  logic        ring_request;
  logic        ring_request_meta, ring_request_sync, ring_request_seen;
  logic        ring_acknowledge;
  logic        ring_busy;
  logic        ring_clear;
  logic [9:0]  ring_words;
  logic [11:0] ring_count;

  // The count is cleared one word before the ring starts, and is held from the end of the
  // window until the next request, so the control domain reads it while it cannot change.
  always_ff @(posedge rx_word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      {ring_request_seen, ring_request_sync, ring_request_meta} <= 3'b000;
      ring_acknowledge <= 1'b0;
      ring_busy        <= 1'b0;
      ring_clear       <= 1'b1;
      ring_words       <= '0;
      ring_en          <= 1'b0;
    end else begin
      {ring_request_seen, ring_request_sync, ring_request_meta} <= {ring_request_sync, ring_request_meta, ring_request};
      if (!ring_busy) begin
        if (ring_request_sync != ring_request_seen) begin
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

  // Count ring edges, the low three bits at the ring's rate and the rest on registered carries,
  // because a 12-bit ripple of half adders is slower than the ring. The low bits run as a
  // Johnson count of eight states, which needs no logic between its flops. In state 6 (1100) a
  // carry is registered for the middle three bits, and, when those read 7, a second one for the
  // top six, so that both step on the same edge out of state 7 and each carry drives few flops.
  // Whether the middle bits read 7 is itself held in a flop that steps with them. The upper bits
  // then change on one ring edge in eight, which the constraints allow for.
  logic [3:0] ring_low;
  logic [2:0] ring_high_mid;
  logic [5:0] ring_high_top;
  logic       ring_high_seven;
  logic       ring_carry, ring_carry_top;

  always_ff @(posedge ring_ck or posedge ring_clear)
    if (ring_clear) begin
      ring_low        <= '0;
      ring_high_mid   <= '0;
      ring_high_top   <= '0;
      ring_high_seven <= 1'b0;
      ring_carry      <= 1'b0;
      ring_carry_top  <= 1'b0;
    end else begin
      ring_low       <= {ring_low[2:0], !ring_low[3]};
      ring_carry     <= ring_low[2] && !ring_low[1];
      ring_carry_top <= ring_low[2] && !ring_low[1] && ring_high_seven;
      if (ring_carry) begin
        ring_high_mid   <= ring_high_mid + 1'b1;
        ring_high_seven <= ring_high_mid == 3'd6;
      end
      if (ring_carry_top) ring_high_top <= ring_high_top + 1'b1;
    end

  assign ring_count = {ring_high_top, ring_high_mid, johnson_value(ring_low)};

  // control on clk_local

  typedef enum logic [4:0] {
    C_START, C_HIGH, C_LOW, C_SAR, C_WAIT_PRBS, C_SWEEP, C_SEARCH,
    C_QUIET, C_RETRIM, C_ALIGN, C_TRAINED, C_HALT, C_RECHECK
  } control_state_t;

  control_state_t control_state;
  logic        local_rst_n, local_sync;
  logic        ack_meta, ack_sync, ack_seen;
  logic        ring_ack_meta, ring_ack_sync, ring_ack_seen;
  logic        ring_done;
  logic        offset_meta, offset_sync;
  logic        done;
  logic        lost_meta, lost_sync;
  logic [1:0]  shifted_meta, shifted_sync;

  always_ff @(posedge clk_local or negedge rst_n)
    if (!rst_n) {local_rst_n, local_sync} <= 2'b00;
    else        {local_rst_n, local_sync} <= {local_sync, 1'b1};

  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      {ack_seen, ack_sync, ack_meta, offset_sync, offset_meta} <= '0;
      {ring_ack_seen, ring_ack_sync, ring_ack_meta} <= '0;
      {lost_sync, lost_meta, shifted_sync, shifted_meta} <= '0;
    end else begin
      {ack_seen, ack_sync, ack_meta} <= {ack_sync, ack_meta, acknowledge};
      {offset_sync, offset_meta}     <= {offset_meta, wake_offset};
      {ring_ack_seen, ring_ack_sync, ring_ack_meta} <= {ring_ack_sync, ring_ack_meta, ring_acknowledge};
      {lost_sync, lost_meta}         <= {lost_meta, lost};
      {shifted_sync, shifted_meta}   <= {shifted_meta, {start_shifted, idle_shifted}};
    end

  assign done      = ack_sync != ack_seen;
  assign ring_done = ring_ack_sync != ring_ack_seen;

  // forwarded-clock monitor

  logic [3:0]  periods_meta, periods_sync;
  logic [2:0]  periods_last, periods_step;
  logic [3 * MONITOR_WINDOW - 1:0] steps;
  logic [6:0]  window_periods, window_next;
  logic [4:0]  monitor_fill;
  logic        monitor_fire;

  assign periods_step = johnson_value(periods_sync) - periods_last;
  assign window_next  = window_periods + 7'(periods_step) - 7'(steps[3 * MONITOR_WINDOW - 1 -: 3]);

  // Sum the periods counted in each of the last MONITOR_WINDOW cycles, and fire while the sum
  // is at the flag level or below, once the window has filled after reset.
  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      {periods_sync, periods_meta} <= '0;
      periods_last   <= '0;
      steps          <= '0;
      window_periods <= '0;
      monitor_fill   <= '0;
      monitor_fire   <= 1'b0;
    end else begin
      {periods_sync, periods_meta} <= {periods_meta, ck2_periods};
      periods_last   <= johnson_value(periods_sync);
      steps          <= {steps[3 * MONITOR_WINDOW - 4:0], periods_step};
      window_periods <= window_next;
      if (monitor_fill != 5'(MONITOR_WINDOW + 3)) monitor_fill <= monitor_fill + 1'b1;
      monitor_fire   <= monitor_fill == 5'(MONITOR_WINDOW + 3) && window_next <= 7'(MONITOR_FLAG_AT);
    end

  // Hold rx_valid from the monitor's flag until the datapath has taken it, which it keeps until
  // the next start word re-establishes the framing. Before alignment the control repeats the
  // step under way instead.
  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) clock_hold <= 1'b1;
    else if (control_state != C_ALIGN && control_state != C_TRAINED) clock_hold <= 1'b0;
    else if (monitor_fire) clock_hold <= 1'b1;
    else if (lost_sync)    clock_hold <= 1'b0;

  function automatic logic [5:0] toward_zero(input logic [5:0] code);
    logic signed [6:0] value;
    value = code[5] ? -$signed({2'b00, code[4:0]}) : $signed({2'b00, code[4:0]});
    value = value - $signed(7'(WAKE_OFFSET_CODES));
    if (value < -7'sd31) value = -7'sd31;
    toward_zero = (value < 0) ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
  endfunction

  logic [12:0] timer;
  logic [12:0] limit;
  logic [5:0]  held_e, held_o;
  logic [5:0]  trial_e, trial_o;
  logic [2:0]  sar_bit;
  logic        second_trim;
  logic [2:0]  step_wait;
  logic [63:0] bad_e, bad_o;
  logic [6:0]  code;
  logic [12:0] flags;
  logic        step_flagged, repeatable;
  logic        recheck_busy, recheck_e, recheck_o;
  logic        lonely_e, lonely_o;
  logic        track_discarded;

  // search state
  logic        search_odd, search_choose;
  logic        in_run, run_bounded;
  logic [5:0]  run_start;
  logic [6:0]  longest;
  logic [5:0]  best_centre, best_score, even_centre;
  logic        best_found;
  logic [5:0]  centre;
  logic [5:0]  score;
  logic [6:0]  run_length;
  logic        failing;
  logic [5:0]  next_e, next_o, probe;

  // Bits 9 and 10 come from the datapath, bit 13 is live, and the rest hold until reset.
  assign status = {2'b00, clock_hold || lost_sync, track_discarded, flags[STEP_REPEATED], shifted_sync,
                   flags[CLOCK_LOST:0]};

  // drift tracker on the replica ring

  typedef enum logic [2:0] {T_OFF, T_STEP, T_REFERENCE, T_WAIT, T_MEASURE} track_state_t;

  track_state_t track_state;
  logic [11:0] ring_reference, ring_step, ring_band, ring_difference;
  logic [11:0] track_wait;
  logic        track_up, track_down;
  logic        ring_en_meta, ring_en_sync;
  logic [9:0]  ring_local;
  logic        ring_flagged, window_kept, ring_request_last;

  // A window is kept only if it lasted its length in word clocks, within the tolerance, timed
  // on clk_local, and the monitor did not flag during it: a stopped forwarded clock stretches
  // the window and would read as a faster clock path.
  assign window_kept = !ring_flagged && !monitor_fire
                       && ring_local >= 10'(RING_WINDOW_WORDS - RING_TOLERANCE)
                       && ring_local <= 10'(RING_WINDOW_WORDS + RING_TOLERANCE);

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
      {ring_en_sync, ring_en_meta} <= 2'b00;
      ring_request_last <= 1'b0;
      ring_local      <= '0;
      ring_flagged    <= 1'b0;
      track_discarded <= 1'b0;
    end else begin
      track_up   <= 1'b0;
      track_down <= 1'b0;
      {ring_en_sync, ring_en_meta} <= {ring_en_meta, ring_en};
      if (ring_en_sync && ring_local != 10'h3FF) ring_local <= ring_local + 1'b1;
      if (monitor_fire) ring_flagged <= 1'b1;

      // every new request starts the window's timing afresh, long before ring_en rises
      ring_request_last <= ring_request;
      if (ring_request != ring_request_last) begin
        ring_local   <= '0;
        ring_flagged <= 1'b0;
      end
      if (ring_done && !window_kept && track_state != T_OFF && track_state != T_WAIT)
        track_discarded <= 1'b1;

      case (track_state)
        T_OFF: begin
          ring_code <= dly_e;
          if (control_state == C_TRAINED) begin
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
            ring_code    <= dly_e;
            ring_request <= !ring_request;
            track_state  <= T_REFERENCE;
          end

        T_REFERENCE:
          if (ring_done && !window_kept)
            ring_request <= !ring_request;
          else if (ring_done) begin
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

  // step time-outs
  always_comb
    case (control_state)
      C_START, C_HIGH, C_LOW: limit = 13'(TRIM_LIMIT);
      C_SAR:                  limit = second_trim ? 13'(RETRIM_LIMIT) : 13'(TRIM_LIMIT);
      C_WAIT_PRBS:            limit = 13'(PRBS_LIMIT);
      C_SWEEP, C_RECHECK, C_SEARCH: limit = 13'(SWEEP_LIMIT);
      C_QUIET, C_RETRIM:      limit = 13'(RETRIM_LIMIT);
      C_ALIGN:                limit = 13'(ALIGN_LIMIT);
      default:                limit = '1;
    endcase

  // next SAR trial
  always_comb begin
    next_e = trial_e;
    next_o = trial_o;
    if (sar_bit == 3'd5) begin
      next_e[5] = ones_e > 8'd32;
      next_o[5] = ones_o > 8'd32;
    end else begin
      if ((ones_e > 8'd32) != trial_e[5]) next_e[sar_bit] = 1'b0;
      if ((ones_o > 8'd32) != trial_o[5]) next_o[sar_bit] = 1'b0;
    end
    probe = (sar_bit == 3'd0) ? 6'd0 : 6'd1 << (sar_bit - 1'b1);
  end

  // a failing code between two passing ones, for codes 1 to 62
  assign lonely_e = bad_e[code[5:0]] && !bad_e[code[5:0] - 1'b1] && !bad_e[code[5:0] + 1'b1];
  assign lonely_o = bad_o[code[5:0]] && !bad_o[code[5:0] - 1'b1] && !bad_o[code[5:0] + 1'b1];

  // steps that a monitor flag fails and that are measured again
  assign repeatable = control_state == C_HIGH || control_state == C_LOW || control_state == C_SAR
                      || control_state == C_WAIT_PRBS || control_state == C_SWEEP
                      || control_state == C_RECHECK || control_state == C_QUIET;

  // run of error-free codes ending here
  always_comb begin
    failing    = (code == 7'd64) || (search_odd ? bad_o[code[5:0]] : bad_e[code[5:0]]);
    run_length = code - {1'b0, run_start};
    centre     = 6'((code - 7'd1 + {1'b0, run_start}) >> 1);
    if (search_odd)
      score = (centre > even_centre) ? centre - even_centre : even_centre - centre;
    else
      score = (centre < 6'd63 - centre) ? centre : 6'd63 - centre;
  end

  always_ff @(posedge clk_local or negedge local_rst_n)
    if (!local_rst_n) begin
      control_state <= C_START;
      timer         <= '0;
      request       <= 1'b0;
      command       <= '0;
      trim_e        <= 6'd31;
      trim_o        <= 6'd31;
      dly_e         <= 6'd32;
      dly_o         <= 6'd32;
      held_e        <= '0;
      held_o        <= '0;
      trial_e       <= '0;
      trial_o       <= '0;
      sar_bit       <= '0;
      second_trim   <= 1'b0;
      step_wait     <= '0;
      bad_e         <= '0;
      bad_o         <= '0;
      code          <= '0;
      flags         <= '0;
      search_odd    <= 1'b0;
      search_choose <= 1'b0;
      in_run        <= 1'b0;
      run_bounded   <= 1'b0;
      run_start     <= '0;
      longest       <= '0;
      best_centre   <= '0;
      best_score    <= '0;
      even_centre   <= '0;
      best_found    <= 1'b0;
      step_flagged  <= 1'b0;
      recheck_busy  <= 1'b0;
      recheck_e     <= 1'b0;
      recheck_o     <= 1'b0;
    end else begin
      timer <= timer + 1'b1;
      if (monitor_fire) flags[CLOCK_LOST] <= 1'b1;

      // A monitor flag while a step is under way fails the step: it is asked for again with the
      // same codes, and its own status bit is set.
      if (monitor_fire && request != ack_seen) step_flagged <= 1'b1;
      if (done) step_flagged <= 1'b0;

      if (timer == limit && control_state != C_TRAINED && control_state != C_HALT) begin
        case (control_state)
          C_START, C_HIGH, C_LOW: flags[TRIM_TIMEOUT] <= 1'b1;
          C_SAR:       flags[second_trim ? RETRIM_TIMEOUT : TRIM_TIMEOUT] <= 1'b1;
          C_WAIT_PRBS: flags[PRBS_TIMEOUT] <= 1'b1;
          C_SWEEP, C_RECHECK, C_SEARCH: flags[SWEEP_TIMEOUT] <= 1'b1;
          C_QUIET, C_RETRIM: flags[RETRIM_TIMEOUT] <= 1'b1;
          C_ALIGN:     flags[ALIGN_TIMEOUT] <= 1'b1;
          default: ;
        endcase
        control_state <= C_HALT;
      end else if (done && repeatable && (step_flagged || monitor_fire)) begin
        flags[STEP_REPEATED] <= 1'b1;
        request <= !request;
      end else
      case (control_state)
        // Check that the extreme trims read all ones and all zeros while both lines step 4 codes
        // a cycle, so that the scan crosses the whole line and samples on the pulses of an active
        // channel as well as between them. The odd line runs 2 codes behind the even one.
        C_START: begin
          trim_e  <= 6'd31;
          trim_o  <= 6'd31;
          dly_e   <= 6'd0;
          dly_o   <= 6'd62;
          command <= CMD_SCAN;
          request <= !request;
          control_state <= C_HIGH;
        end

        C_HIGH:
          if (done) begin
            if (ones_e != 8'(8 * SCAN_WORDS) || ones_o != 8'(8 * SCAN_WORDS)) begin
              flags[RESTART] <= 1'b1;
              control_state  <= C_HALT;
            end else begin
              trim_e  <= 6'd63;
              trim_o  <= 6'd63;
              dly_e   <= 6'd0;
              dly_o   <= 6'd62;
              request <= !request;
              control_state <= C_LOW;
            end
          end else begin
            dly_e <= dly_e + 6'd4;
            dly_o <= dly_o + 6'd4;
          end

        C_LOW:
          if (done) begin
            if (ones_e != 8'd0 || ones_o != 8'd0) begin
              flags[RESTART] <= 1'b1;
              control_state  <= C_HALT;
            end else begin
              dly_e   <= 6'd32;
              dly_o   <= 6'd32;
              command <= CMD_MEASURE;
              trial_e <= '0;
              trial_o <= '0;
              trim_e  <= '0;
              trim_o  <= '0;
              sar_bit <= 3'd5;
              request <= !request;
              timer   <= '0;
              control_state <= C_SAR;
            end
          end else begin
            dly_e <= dly_e + 6'd4;
            dly_o <= dly_o + 6'd4;
          end

        // sign from the zero code, then keep each magnitude bit while the decision holds the sign
        C_SAR:
          if (done) begin
            if (sar_bit == 3'd0) begin
              held_e <= next_e;
              held_o <= next_o;
              trim_e <= toward_zero(next_e);
              trim_o <= toward_zero(next_o);
              timer  <= '0;
              if (second_trim) begin
                trim_e  <= next_e;
                trim_o  <= next_o;
                command <= CMD_ALIGN;
                request <= !request;
                control_state <= C_ALIGN;
              end else begin
                dly_e     <= '0;
                dly_o     <= '0;
                step_wait <= '0;
                command   <= CMD_WATCH;
                request   <= !request;
                control_state <= C_WAIT_PRBS;
              end
            end else begin
              trial_e <= next_e | probe;
              trial_o <= next_o | probe;
              trim_e  <= next_e | probe;
              trim_o  <= next_o | probe;
              sar_bit <= sar_bit - 1'b1;
              request <= !request;
            end
          end

        // step both lines across the whole range every eight words until a one is seen
        C_WAIT_PRBS:
          if (done) begin
            trim_e  <= held_e;
            trim_o  <= held_o;
            dly_e   <= '0;
            dly_o   <= '0;
            code    <= '0;
            command <= CMD_CHECK;
            request <= !request;
            timer   <= '0;
            control_state <= C_SWEEP;
          end else begin
            step_wait <= step_wait + 1'b1;
            if (step_wait == 3'd7) begin
              dly_e <= dly_e + 6'd4;
              dly_o <= dly_o + 6'd4;
            end
          end

        // run both checkers at every code of both lines
        C_SWEEP:
          if (done) begin
            bad_e[code[5:0]] <= errors_e != 0;
            bad_o[code[5:0]] <= errors_o != 0;
            if (code == 7'd63) begin
              code          <= 7'd1;
              recheck_busy  <= 1'b0;
              control_state <= C_RECHECK;
            end else begin
              code    <= code + 1'b1;
              dly_e   <= code[5:0] + 1'b1;
              dly_o   <= code[5:0] + 1'b1;
              request <= !request;
            end
          end

        // Measure again each code that failed between two passing codes of the same line, because
        // a few cycles lost by the forwarded clock throw both checkers out of step for about seven
        // bits, and one such code would split an error-free run.
        C_RECHECK:
          if (!recheck_busy) begin
            if (code == 7'd63) begin
              code          <= '0;
              search_odd    <= 1'b0;
              search_choose <= 1'b0;
              in_run        <= 1'b0;
              longest       <= '0;
              best_found    <= 1'b0;
              control_state <= C_SEARCH;
            end else if (lonely_e || lonely_o) begin
              dly_e        <= code[5:0];
              dly_o        <= code[5:0];
              recheck_e    <= lonely_e;
              recheck_o    <= lonely_o;
              recheck_busy <= 1'b1;
              request      <= !request;
            end else
              code <= code + 1'b1;
          end else if (done) begin
            if (recheck_e) bad_e[code[5:0]] <= errors_e != 0;
            if (recheck_o) bad_o[code[5:0]] <= errors_o != 0;
            recheck_busy <= 1'b0;
            code         <= code + 1'b1;
          end

        // Walk the codes twice for each amplifier, first for the longest run with a failing code
        // at each end, then for the run to keep among those at least three quarters as long. The
        // odd amplifier keeps the run nearest the even code among those at least half as long,
        // because a run one UI away breaks the deserialiser's framing, and noise can split the
        // near run into shorter pieces than the far one.
        C_SEARCH: begin
          if (!failing) begin
            if (!in_run) begin
              in_run      <= 1'b1;
              run_start   <= code[5:0];
              run_bounded <= code != 0;
            end
          end else if (in_run) begin
            in_run <= 1'b0;
            if (run_bounded && code != 7'd64) begin
              if (!search_choose) begin
                if (run_length > longest) longest <= run_length;
              end else if (search_odd ? {run_length, 1'b0} >= longest : {run_length, 2'b00} >= longest * 3) begin
                if (!best_found || (search_odd ? score < best_score : score > best_score)) begin
                  best_found  <= 1'b1;
                  best_score  <= score;
                  best_centre <= centre;
                end
              end
            end
          end

          if (code != 7'd64) code <= code + 1'b1;
          else begin
            code   <= '0;
            in_run <= 1'b0;
            if (!search_choose) begin
              if (longest == 0) begin
                flags[NO_EYE] <= 1'b1;
                control_state <= C_HALT;
              end
              search_choose <= 1'b1;
              best_found    <= 1'b0;
            end else if (!search_odd) begin
              even_centre   <= best_centre;
              dly_e         <= best_centre;
              search_odd    <= 1'b1;
              search_choose <= 1'b0;
              longest       <= '0;
            end else begin
              dly_o   <= best_centre;
              trim_e  <= toward_zero(held_e);
              trim_o  <= toward_zero(held_o);
              command <= CMD_QUIET;
              request <= !request;
              timer   <= '0;
              control_state <= C_QUIET;
            end
          end
        end

        // trim again at the chosen codes once the second quiet window starts
        C_QUIET:
          if (done) begin
            second_trim <= 1'b1;
            trial_e <= '0;
            trial_o <= '0;
            trim_e  <= '0;
            trim_o  <= '0;
            sar_bit <= 3'd5;
            command <= CMD_MEASURE;
            request <= !request;
            control_state <= C_SAR;
          end

        C_ALIGN:
          if (done) begin
            flags[TRAINED] <= 1'b1;
            control_state  <= C_TRAINED;
          end

        // move the held codes towards 0 while the link idles, and follow the tracker
        C_TRAINED: begin
          trim_e <= offset_sync ? toward_zero(held_e) : held_e;
          trim_o <= offset_sync ? toward_zero(held_o) : held_o;
          if (track_up) begin
            dly_e <= dly_e + 1'b1;
            dly_o <= dly_o + 1'b1;
          end else if (track_down) begin
            dly_e <= dly_e - 1'b1;
            dly_o <= dly_o - 1'b1;
          end
        end

        default: ;
      endcase
    end

endmodule
