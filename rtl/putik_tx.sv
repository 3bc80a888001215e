// putik transmit logic

module putik_tx #(
  parameter int QUIET_WORDS   = 512,
  parameter int PRBS_WORDS    = 4096,
  parameter int RETRIM_WORDS  = 256,
  parameter int ALIGN_WORDS   = 64,
  parameter int IDLE_WORDS    = 4,
  parameter int WAKE_WORDS    = 8,
  // The receiver needs 15 word clocks after the start word to see a clean monitor window.
  parameter int GUARD_WORDS   = 16,
  // The forwarded clock stays off this long after reset, so the receiver's monitor flags a restart.
  parameter int CLOCK_HOLD_WORDS = 16,
  parameter logic [15:0] ALIGN_WORD = 16'h0B3D,
  parameter logic [15:0] START_WORD = 16'hD2B4,
  parameter logic [63:0] IDLE_SEQUENCE = 64'h0E1B_96E1_C3A5_5A3C
) (
  input  logic        tx_word_clk,
  input  logic        ck2_tx,
  input  logic        rst_n,

  input  logic [15:0] tx_data,
  input  logic        tx_idle,
  output logic        tx_ready,

  input  logic        reg_write,
  input  logic [1:0]  reg_address,
  input  logic [2:0]  reg_data,

  output logic [3:0]  txd,
  output logic        data_en,
  output logic [3:0]  data_seg,
  output logic [3:0]  clock_seg,
  output logic        clock_en
);

  typedef enum logic [3:0] {
    QUIET, PRBS, RETRIM, ALIGN, DATA, IDLE_SEND, IDLE, WAKE, START, GUARD
  } state_t;

  state_t      state;
  logic [12:0] count;
  logic [6:0]  prbs;
  logic [15:0] prbs_word;
  logic [6:0]  prbs_next;
  logic [15:0] word;
  logic        driven;
  logic        word_toggle;

  logic [2:0]  data_strength;
  logic [2:0]  clock_strength;
  logic        data_enable;
  logic        clock_enable;
  logic [15:0] mask;

  logic        word_rst_n, word_sync;
  logic        ck2_rst_n, ck2_sync;

  // release reset in each clock domain
  always_ff @(posedge tx_word_clk or negedge rst_n)
    if (!rst_n) {word_rst_n, word_sync} <= 2'b00;
    else        {word_rst_n, word_sync} <= {word_sync, 1'b1};

  always_ff @(posedge ck2_tx or negedge rst_n)
    if (!rst_n) {ck2_rst_n, ck2_sync} <= 2'b00;
    else        {ck2_rst_n, ck2_sync} <= {ck2_sync, 1'b1};

  // register block
  always_ff @(posedge tx_word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      data_strength  <= 3'd4;
      clock_strength <= 3'd4;
      data_enable    <= 1'b1;
      clock_enable   <= 1'b1;
    end else if (reg_write) begin
      case (reg_address)
        2'd0: data_strength  <= (reg_data > 3'd4) ? 3'd4 : reg_data;
        2'd1: clock_strength <= (reg_data > 3'd4) ? 3'd4 : reg_data;
        2'd2: {clock_enable, data_enable} <= reg_data[1:0];
        default: ;
      endcase
    end

  function automatic logic [3:0] thermometer(input logic [2:0] strength);
    thermometer = 4'b0000;
    for (int i = 0; i < 4; i++)
      if (strength > i[2:0]) thermometer[i] = 1'b1;
  endfunction

  assign data_seg  = thermometer(data_strength);
  assign clock_seg = thermometer(clock_strength);

  // unroll x^7 + x^6 + 1 over one word, bit 0 first
  always_comb begin
    logic [6:0] state_bits;
    state_bits = prbs;
    for (int i = 0; i < 16; i++) begin
      prbs_word[i] = state_bits[6] ^ state_bits[5];
      state_bits = {state_bits[5:0], prbs_word[i]};
    end
    prbs_next = state_bits;
  end

  function automatic logic [15:0] idle_word(input logic [12:0] index);
    idle_word = IDLE_SEQUENCE[16 * index[1:0] +: 16];
  endfunction

  assign tx_ready = (state == DATA) && !tx_idle;

  // Hold the forwarded clock off in reset and for CLOCK_HOLD_WORDS after it. The receiver's
  // monitor then flags every restart of the schedule before its first quiet word arrives.
  always_ff @(posedge tx_word_clk or negedge word_rst_n)
    if (!word_rst_n) clock_en <= 1'b0;
    else             clock_en <= clock_enable && !(state == QUIET && count < CLOCK_HOLD_WORDS - 1);

  // scramble user words from the first one after each start word
  putik_scrambler scrambler (
    .clk(tx_word_clk), .rst_n(word_rst_n), .restart(state != DATA), .advance(tx_ready), .mask
  );

  // schedule
  always_ff @(posedge tx_word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      state       <= QUIET;
      count       <= '0;
      prbs        <= 7'h7F;
      word        <= '0;
      driven      <= 1'b0;
      word_toggle <= 1'b0;
    end else begin
      word_toggle <= !word_toggle;
      count       <= count + 1'b1;

      case (state)
        QUIET: begin
          word   <= '0;
          driven <= 1'b0;
          if (count == QUIET_WORDS - 1) begin
            state <= PRBS;
            count <= '0;
          end
        end

        PRBS: begin
          word   <= prbs_word;
          driven <= 1'b1;
          prbs   <= prbs_next;
          if (count == PRBS_WORDS - 1) begin
            state <= RETRIM;
            count <= '0;
          end
        end

        RETRIM: begin
          word   <= '0;
          driven <= 1'b0;
          if (count == RETRIM_WORDS - 1) begin
            state <= ALIGN;
            count <= '0;
          end
        end

        ALIGN: begin
          word   <= ALIGN_WORD;
          driven <= 1'b1;
          if (count == ALIGN_WORDS - 1) begin
            state <= START;
            count <= '0;
          end
        end

        DATA: begin
          driven <= 1'b1;
          count  <= '0;
          if (tx_idle) begin
            word  <= idle_word(0);
            state <= IDLE_SEND;
            count <= 13'd1;
          end else begin
            word <= tx_data ^ mask;
          end
        end

        IDLE_SEND: begin
          word   <= idle_word(count);
          driven <= 1'b1;
          if (count == IDLE_WORDS - 1) begin
            state <= IDLE;
            count <= '0;
          end
        end

        IDLE: begin
          word   <= '0;
          driven <= 1'b0;
          count  <= '0;
          if (!tx_idle) state <= WAKE;
        end

        WAKE: begin
          word   <= '1;
          driven <= 1'b1;
          if (count == WAKE_WORDS - 1) begin
            state <= START;
            count <= '0;
          end
        end

        START: begin
          word   <= START_WORD;
          driven <= 1'b1;
          state  <= GUARD;
          count  <= '0;
        end

        // Send the alignment word while the receiver checks the monitor after the start word.
        // tx_idle waits until the guard words are out.
        GUARD: begin
          word   <= ALIGN_WORD;
          driven <= 1'b1;
          if (count == GUARD_WORDS - 1) begin
            state <= DATA;
            count <= '0;
          end
        end

        default: state <= QUIET;
      endcase
    end

  // 16:4 gearbox
  // The word register changes just after each tx_word_clk edge, so the gearbox loads it on the
  // next ck2_tx edge, found by the change of word_toggle, and keeps a whole ck2_tx period of setup.
  logic        toggle_seen;
  logic [11:0] rest;

  always_ff @(posedge ck2_tx or negedge ck2_rst_n)
    if (!ck2_rst_n) begin
      toggle_seen <= 1'b0;
      rest        <= '0;
      txd         <= '0;
      data_en     <= 1'b0;
    end else begin
      toggle_seen <= word_toggle;
      if (word_toggle != toggle_seen) begin
        txd     <= word[3:0];
        rest    <= word[15:4];
        data_en <= driven && data_enable;
      end else begin
        txd  <= rest[3:0];
        rest <= {4'b0000, rest[11:4]};
      end
    end

endmodule
