// putik link testbench top
`timescale 1ps/1fs

module tb_top;

  logic        ck2_tx;
  logic        clk_local;
  logic        rst_tx_n;
  logic        rst_rx_n;
  logic [1:0]  divider_start = 2'd0;
  real         rx_lag_ps = 0.0;
  logic        rx_clock_run = 1'b0;
  logic [3:0]  rxd_early = 4'd0;
  logic [3:0]  rxd = 4'd0;

  logic [15:0] tx_data = 16'd0;
  logic        tx_idle = 1'b0;
  logic        reg_write = 1'b0;
  logic [1:0]  reg_address = 2'd0;
  logic [2:0]  reg_data = 3'd0;
  logic [15:0] status_clear = 16'd0;

  logic [1:0]  divider;
  logic        ck2_rx_delayed = 1'b0;

  wire         tx_word_clk = divider[1];
  wire         ck2_rx = ck2_rx_delayed & rx_clock_run;
  wire         tx_ready;
  wire  [3:0]  txd;
  wire         data_en, clock_en;
  wire  [3:0]  data_seg, clock_seg;
  wire         rx_word_clk;
  wire  [15:0] rx_word;
  wire         rx_valid, gate;
  wire  [5:0]  trim_e, trim_o, dly_e, dly_o;
  wire  [15:0] status;
  wire         ring_en;
  wire  [5:0]  ring_code;
  real         ring_half_ps = 270.0;
  logic        ring_ck = 1'b0;

  // The enable that the gearbox launches at the next ck2_tx edge. An early enable reaches the
  // bridge before the bits of the nibble that it comes with, so the model takes it one edge ahead.
  wire         data_en_next = !tx.ck2_rst_n ? 1'b0 :
                              (tx.word_toggle != tx.toggle_seen) ? (tx.driven && tx.data_enable) : data_en;

  // everything the link model reads at one ck2_tx edge
  wire  [45:0] link_state = {data_en_next, ring_code, gate, clock_en, data_en, clock_seg, data_seg, dly_o, dly_e,
                              trim_o, trim_e, txd};

  // divide ck2_tx as the serialiser does from its reset
  always @(posedge ck2_tx or negedge rst_tx_n)
    if (!rst_tx_n) divider <= divider_start;
    else           divider <= divider + 1'b1;

  // The forwarded clock and the deserialiser's nibbles follow ck2_tx by the model's lag, and
  // each nibble is driven half a ck2_rx period after the edge that presents it. Each cycle that
  // the clock amplifier misses makes every later ck2_rx toggle a 4 GHz period later, so the model
  // hands over the lag of each toggle at the ck2_tx falling edge before it: the rising toggle's
  // lag is read half a period later, and the falling toggle's is taken at that rising edge, so
  // that neither is read in the step where it is written.
  real         ck2_lag_rise_ps = 0.0;
  real         ck2_lag_fall_ps = 0.0;
  real         ck2_lag_fall_now = 0.0;
  real         rxd_delay_ps = 500.0;

  always @(posedge ck2_tx) begin
    ck2_rx_delayed <= #(ck2_lag_rise_ps) 1'b1;
    ck2_lag_fall_now = ck2_lag_fall_ps;
  end
  always @(negedge ck2_tx) ck2_rx_delayed <= #(ck2_lag_fall_now) 1'b0;
  always @(rxd_early) rxd <= #(rxd_delay_ps) rxd_early;

  // replica ring at the half period that the model sets, running while enabled
  always begin
    #(ring_half_ps);
    ring_ck = ring_en && !ring_ck;
  end

  putik_tx tx (
    .tx_word_clk, .ck2_tx, .rst_n(rst_tx_n), .tx_data, .tx_idle, .tx_ready,
    .reg_write, .reg_address, .reg_data, .txd, .data_en, .data_seg, .clock_seg, .clock_en
  );

  putik_rx rx (
    .ck2_rx, .rxd, .rx_word_clk, .rx_word, .rx_valid, .gate,
    .trim_e, .trim_o, .dly_e, .dly_o, .ring_ck, .ring_en, .ring_code, .clk_local, .rst_n(rst_rx_n), .status_clear, .status
  );

endmodule
