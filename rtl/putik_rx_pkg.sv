// putik receive definitions

package putik_rx_pkg;

  // commands from the control to the framing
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
  localparam int TX_RESTART     = 14;

  // position of a Johnson state in its cycle of eight
  function automatic logic [2:0] johnson_value(input logic [3:0] code);
    logic [2:0] ones;
    ones = 3'(code[0]) + 3'(code[1]) + 3'(code[2]) + 3'(code[3]);
    johnson_value = code[3] ? 3'(4'd8 - {1'b0, ones}) : ones;
  endfunction

endpackage
