// putik reset test
`timescale 1ps/1fs

module reset_test;

  logic        ck2_tx = 1'b0;
  logic        ck2_rx = 1'b0;
  logic        clk_local = 1'b0;
  logic        rst_n;
  logic [1:0]  divider;
  logic [3:0]  rxd = 4'd0;
  int          unknown = 0;
  logic [16:0] seen = '0;
  logic        ring_ck = 1'b0;

  wire         tx_word_clk = divider[1];
  wire         tx_ready, data_en, clock_en, rx_word_clk, rx_valid, gate;
  wire  [3:0]  txd, data_seg, clock_seg;
  wire  [15:0] rx_word;
  wire  [5:0]  trim_e, trim_o, dly_e, dly_o, ring_code;
  wire         ring_en;
  wire  [15:0] status;

  always #250 ck2_tx = !ck2_tx;
  always @(ck2_tx) ck2_rx <= #137 ck2_tx;
  always #1001 clk_local = !clk_local;
  always #270 ring_ck = ring_en && !ring_ck;

  always @(posedge ck2_tx or negedge rst_n)
    if (!rst_n) divider <= 2'd0;
    else        divider <= divider + 1'b1;

  putik_tx tx (
    .tx_word_clk, .ck2_tx, .rst_n, .tx_data(16'h0000), .tx_idle(1'b0), .tx_ready,
    .reg_write(1'b0), .reg_address(2'd0), .reg_data(3'd0),
    .txd, .data_en, .data_seg, .clock_seg, .clock_en
  );

  putik_rx rx (
    .ck2_rx, .rxd, .rx_word_clk, .rx_word, .rx_valid, .gate,
    .trim_e, .trim_o, .dly_e, .dly_o, .ring_ck, .ring_en, .ring_code, .clk_local, .rst_n, .status_clear(16'h0000), .status
  );

  // note each output that holds X or Z, once
  task automatic check(input int index, input string name, input logic [15:0] value);
    if ($isunknown(value) && !seen[index]) begin
      seen[index] = 1'b1;
      unknown++;
      $display("# reset: %s unknown (%b) at %0t ps", name, value, $time);
    end
  endtask

  task automatic check_all;
    check(0, "tx_ready", {15'd0, tx_ready});
    check(1, "txd", {12'd0, txd});
    check(2, "data_en", {15'd0, data_en});
    check(3, "data_seg", {12'd0, data_seg});
    check(4, "clock_seg", {12'd0, clock_seg});
    check(5, "clock_en", {15'd0, clock_en});
    check(6, "rx_word_clk", {15'd0, rx_word_clk});
    check(7, "rx_word", rx_word);
    check(8, "rx_valid", {15'd0, rx_valid});
    check(9, "gate", {15'd0, gate});
    check(10, "trim_e", {10'd0, trim_e});
    check(11, "trim_o", {10'd0, trim_o});
    check(12, "dly_e", {10'd0, dly_e});
    check(13, "dly_o", {10'd0, dly_o});
    check(14, "status", status);
    check(15, "ring_en", {15'd0, ring_en});
    check(16, "ring_code", {10'd0, ring_code});
  endtask

  // hold reset with the clocks running, release it, then check every output
  initial begin
    #100 rst_n = 1'b0;
    repeat (20) @(posedge clk_local);
    check_all();
    @(negedge ck2_tx) rst_n = 1'b1;
    for (int i = 0; i < 200; i++) begin
      @(negedge clk_local);
      check_all();
    end
    $display("reset_unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
