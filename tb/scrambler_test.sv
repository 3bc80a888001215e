// putik scrambler test
`timescale 1ns/1ps

module scrambler_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        restart = 1'b0;
  logic        advance = 1'b0;
  logic [15:0] mask;

  putik_scrambler scrambler (.clk, .rst_n, .restart, .advance, .mask);

  always #1 clk = !clk;

  // print the seed's word, 63 words while advancing, one held edge, then a restart
  initial begin
    #3 rst_n = 1'b1;
    @(negedge clk);
    $display("mask 0 = %04h", mask);
    advance = 1'b1;
    for (int k = 1; k < 64; k++) begin
      @(negedge clk);
      $display("mask %0d = %04h", k, mask);
    end
    advance = 1'b0;
    @(negedge clk);
    $display("held = %04h", mask);
    restart = 1'b1;
    advance = 1'b1;
    @(negedge clk);
    $display("restarted = %04h", mask);
    $finish;
  end

endmodule
