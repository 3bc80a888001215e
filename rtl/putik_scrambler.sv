// putik user word scrambler

module putik_scrambler #(
  // The first words of this seed are none of the reserved words (tb/scrambler.py checks 64).
  parameter logic [22:0] SEED = 23'h3A6C5B
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        advance,
  output logic [15:0] mask
);

  // The state holds the last 23 bits of x^23 + x^18 + 1, the present word in its top 16 bits,
  // so every bit of the next word is one XOR of two state bits.
  logic [22:0] state;
  logic [15:0] next_word;

  always_comb
    for (int i = 0; i < 16; i++)
      next_word[i] = state[i + 5] ^ state[i];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)       state <= SEED;
    else if (restart) state <= SEED;
    else if (advance) state <= {next_word, state[22:16]};

  assign mask = state[22:7];

endmodule
