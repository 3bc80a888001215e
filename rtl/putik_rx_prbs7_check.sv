// putik receive PRBS7 checker

module putik_rx_prbs7_check #(
  // 0 checks the even amplifier's bits of a word, 1 the odd one's
  parameter int PARITY = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic [3:0]  ones,
  output logic [3:0]  fails
);

  logic [7:0] bits;
  logic [6:0] history, history_next;
  logic [2:0] zeros, zeros_next;

  // take this amplifier's bits
  always_comb
    for (int i = 0; i < 8; i++) bits[i] = word[2 * i + PARITY];

  // Count ones in a balanced tree, since a chain of adders is too slow behind the word register.
  function automatic logic [3:0] ones_of(input logic [7:0] bits);
    logic [1:0] pairs [4];
    for (int i = 0; i < 4; i++) pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    ones_of = 4'({1'b0, pairs[0]} + {1'b0, pairs[1]}) + 4'({1'b0, pairs[2]} + {1'b0, pairs[3]});
  endfunction

  assign ones = ones_of(bits);

  // Check the bits against x^7 + x^6 + 1. A run of seven zeros counts as an error too, because
  // PRBS7 never holds one and a quiet channel would otherwise lock the checker. Every bit is
  // judged at once from the history and the word, to keep the path short.
  always_comb begin
    logic [14:0] stream;
    logic [7:0]  failed;
    logic        quiet;

    // oldest bit first
    for (int k = 0; k < 7; k++) stream[k] = history[6 - k];
    stream[14:7] = bits;

    for (int i = 0; i < 8; i++) begin
      quiet = (i >= 6) ? stream[i + 1 +: 7] == 7'd0
                       : (bits & 8'((1 << (i + 1)) - 1)) == 8'd0 && 32'(zeros) >= 6 - i;
      failed[i] = (bits[i] != (stream[i] ^ stream[i + 1])) || quiet;
    end
    fails = ones_of(failed);

    for (int k = 0; k < 7; k++) history_next[6 - k] = stream[k + 8];

    // zeros since the last one, held at 7
    zeros_next = 3'd7;
    for (int i = 0; i < 8; i++)
      if (bits[i]) zeros_next = 3'(7 - i);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      zeros   <= '0;
    end else begin
      history <= history_next;
      zeros   <= zeros_next;
    end

endmodule
