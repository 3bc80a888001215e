// putik ring counter test
`timescale 1ps/1fs

module ring_counter_test;

  logic        ring_ck = 1'b0;
  logic        ring_clear = 1'b0;
  logic [11:0] ring_count;

  putik_rx_ring_counter counter (.ring_ck, .ring_clear, .ring_count);

  // count 4,100 edges, stopping after each, then stop mid-count, clear and count again
  initial begin
    #10 ring_clear = 1'b1;
    #100 ring_clear = 1'b0;
    #100;
    for (int k = 1; k <= 4100; k++) begin
      #120 ring_ck = 1'b1;
      #120 ring_ck = 1'b0;
      $display("count %0d = %0d", k, ring_count);
    end
    ring_clear = 1'b1;
    #100 ring_clear = 1'b0;
    for (int k = 1; k <= 23; k++) begin
      #120 ring_ck = 1'b1;
      #120 ring_ck = 1'b0;
    end
    $display("after clear 23 = %0d", ring_count);
    $finish;
  end

endmodule
