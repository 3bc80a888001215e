// putik receive 4:16 gearbox

module putik_rx_gearbox (
  input  logic        ck2_rx,
  input  logic        rst_n,
  input  logic [3:0]  rxd,
  input  logic        slip_toggle,
  input  logic [1:0]  slip_count,
  output logic        rx_word_clk,
  output logic [15:0] word_hold,
  output logic [3:0]  ck2_periods
);

  logic [1:0]  nibble_count;
  logic [11:0] assemble;
  logic        slip_sample, slip_seen;
  logic [1:0]  slip_count_sample, slips_left;
  logic        word_clock_n;

  // The word register loads two ck2_rx cycles before rx_word_clk rises, so the word domain
  // samples it with two ck2_rx periods of setup and two of hold.
  always_ff @(posedge ck2_rx or negedge rst_n)
    if (!rst_n) begin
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

endmodule
