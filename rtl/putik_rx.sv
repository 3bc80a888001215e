// putik receive logic

module putik_rx #(
  parameter logic [15:0] ALIGN_WORD = 16'h0B3D,
  parameter logic [15:0] START_WORD = 16'hD2B4,
  parameter logic [63:0] IDLE_SEQUENCE = 64'h0E1B_96E1_C3A5_5A3C,
  // The DAC steps about 2 mV a code, so 15 codes move a threshold about 30 mV.
  parameter int WAKE_OFFSET_CODES = 15,
  parameter int EYE_MARGIN_CODES = 7,
  parameter int SETTLE_WORDS = 4,
  parameter int CHECK_WORDS = 16,
  parameter int SCAN_WORDS = 16,
  parameter int GATE_HOLD_WORDS = 2,
  parameter int SNIFF_HOLDOFF_WORDS = 6,
  parameter int WAKE_LIMIT_WORDS = 12,
  // putik_tx sends this many guard words after each start word.
  parameter int GUARD_WORDS = 16,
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
  // A ring window timed on clk_local may differ from the reference window's length by this much.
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
  input  logic [15:0] status_clear,
  output logic [15:0] status
);

  // resets

  logic ck2_rst_n, word_rst_n, local_rst_n;

  putik_rx_reset_sync ck2_reset (.clk(ck2_rx), .rst_n, .sync_rst_n(ck2_rst_n));
  putik_rx_reset_sync word_reset (.clk(rx_word_clk), .rst_n, .sync_rst_n(word_rst_n));
  putik_rx_reset_sync local_reset (.clk(clk_local), .rst_n, .sync_rst_n(local_rst_n));

  // gearbox on ck2_rx

  logic [15:0] word_hold;
  logic        slip_toggle;
  logic [1:0]  slip_count;
  logic [3:0]  ck2_periods;

  putik_rx_gearbox gearbox (
    .ck2_rx, .rst_n(ck2_rst_n), .rxd, .slip_toggle, .slip_count, .rx_word_clk, .word_hold, .ck2_periods
  );

  // checkers and framing on rx_word_clk

  logic [3:0] even_ones, odd_ones, fails_e, fails_o;

  putik_rx_prbs7_check #(.PARITY(0)) even_check (
    .clk(rx_word_clk), .rst_n(word_rst_n), .word(word_hold), .ones(even_ones), .fails(fails_e)
  );
  putik_rx_prbs7_check #(.PARITY(1)) odd_check (
    .clk(rx_word_clk), .rst_n(word_rst_n), .word(word_hold), .ones(odd_ones), .fails(fails_o)
  );

  logic       request, request_changed;
  logic [2:0] command;
  logic       acknowledge;
  logic [7:0] ones_e, ones_o, errors_e, errors_o;
  logic       hold_word, clean_changed, lost, start_toggle, idle_shift_toggle, start_shift_toggle, wake_offset;
  logic       tx_restart_toggle;

  putik_rx_framing #(
    .ALIGN_WORD(ALIGN_WORD), .START_WORD(START_WORD), .IDLE_SEQUENCE(IDLE_SEQUENCE),
    .SETTLE_WORDS(SETTLE_WORDS), .CHECK_WORDS(CHECK_WORDS), .SCAN_WORDS(SCAN_WORDS),
    .GATE_HOLD_WORDS(GATE_HOLD_WORDS), .SNIFF_HOLDOFF_WORDS(SNIFF_HOLDOFF_WORDS),
    .WAKE_LIMIT_WORDS(WAKE_LIMIT_WORDS), .GUARD_WORDS(GUARD_WORDS)
  ) framing (
    .rx_word_clk, .word_rst_n, .word_hold,
    .request_changed, .command, .acknowledge, .even_ones, .odd_ones, .fails_e, .fails_o,
    .ones_e, .ones_o, .errors_e, .errors_o, .slip_toggle, .slip_count,
    .hold_word, .clean_changed, .lost, .start_toggle, .idle_shift_toggle, .start_shift_toggle, .tx_restart_toggle,
    .wake_offset,
    .rx_word, .rx_valid, .gate
  );

  // replica ring

  logic        ring_request, ring_request_changed, ring_acknowledge, ring_clear;
  logic [11:0] ring_count;

  putik_rx_ring_window #(.RING_WINDOW_WORDS(RING_WINDOW_WORDS), .RING_SETTLE_WORDS(RING_SETTLE_WORDS)) ring_window (
    .rx_word_clk, .word_rst_n, .ring_request_changed, .ring_acknowledge, .ring_clear, .ring_en
  );

  putik_rx_ring_counter ring_counter (.ring_ck, .ring_clear, .ring_count);

  // crossings into rx_word_clk

  logic clock_hold, clean_toggle;

  putik_rx_toggle_sync request_sync (
    .clk(rx_word_clk), .rst_n(word_rst_n), .toggle(request), .seen(), .changed(request_changed)
  );
  putik_rx_toggle_sync ring_request_sync (
    .clk(rx_word_clk), .rst_n(word_rst_n), .toggle(ring_request), .seen(), .changed(ring_request_changed)
  );
  putik_rx_hold_sync hold_sync (.clk(rx_word_clk), .hold(clock_hold), .hold_sync(hold_word));
  putik_rx_toggle_sync clean_sync (
    .clk(rx_word_clk), .rst_n(word_rst_n), .toggle(clean_toggle), .seen(), .changed(clean_changed)
  );

  // crossings into clk_local

  logic       done, ack_seen, ring_done, start_changed, offset_sync, lost_sync, ring_en_sync;
  logic [2:0] shifted_sync;
  logic [2:0] periods;

  putik_rx_toggle_sync acknowledge_sync (
    .clk(clk_local), .rst_n(local_rst_n), .toggle(acknowledge), .seen(ack_seen), .changed(done)
  );
  putik_rx_toggle_sync ring_acknowledge_sync (
    .clk(clk_local), .rst_n(local_rst_n), .toggle(ring_acknowledge), .seen(), .changed(ring_done)
  );
  putik_rx_toggle_sync start_sync (
    .clk(clk_local), .rst_n(local_rst_n), .toggle(start_toggle), .seen(), .changed(start_changed)
  );
  putik_rx_level_sync offset_level (
    .clk(clk_local), .rst_n(local_rst_n), .level(wake_offset), .level_sync(offset_sync)
  );
  putik_rx_level_sync lost_level (.clk(clk_local), .rst_n(local_rst_n), .level(lost), .level_sync(lost_sync));
  putik_rx_level_sync #(.WIDTH(3)) shifted_level (
    .clk(clk_local), .rst_n(local_rst_n), .level({tx_restart_toggle, start_shift_toggle, idle_shift_toggle}),
    .level_sync(shifted_sync)
  );
  putik_rx_level_sync ring_en_level (
    .clk(clk_local), .rst_n(local_rst_n), .level(ring_en), .level_sync(ring_en_sync)
  );
  putik_rx_count_sync periods_sync (.clk(clk_local), .rst_n(local_rst_n), .count(ck2_periods), .value(periods));

  // monitor, control, tracker and status on clk_local

  logic        monitor_fire, link_up, trained, track_up, track_down, track_discard;
  logic [12:0] flag_set;

  putik_rx_monitor #(.MONITOR_WINDOW(MONITOR_WINDOW)) monitor (
    .clk_local, .local_rst_n, .periods, .link_up, .start_changed, .lost_sync, .monitor_fire, .clock_hold, .clean_toggle
  );

  putik_rx_control #(
    .WAKE_OFFSET_CODES(WAKE_OFFSET_CODES), .EYE_MARGIN_CODES(EYE_MARGIN_CODES),
    .SCAN_WORDS(SCAN_WORDS), .TRIM_LIMIT(TRIM_LIMIT),
    .PRBS_LIMIT(PRBS_LIMIT), .SWEEP_LIMIT(SWEEP_LIMIT), .RETRIM_LIMIT(RETRIM_LIMIT), .ALIGN_LIMIT(ALIGN_LIMIT)
  ) control (
    .clk_local, .local_rst_n, .request, .command, .done, .ack_seen, .ones_e, .ones_o, .errors_e, .errors_o,
    .trim_e, .trim_o, .dly_e, .dly_o, .offset_sync, .monitor_fire, .track_up, .track_down,
    .link_up, .trained, .flag_set
  );

  putik_rx_tracker #(
    .TRACK_INTERVAL(TRACK_INTERVAL), .RING_TOLERANCE(RING_TOLERANCE)
  ) tracker (
    .clk_local, .local_rst_n, .trained, .dly_e, .dly_o, .monitor_fire, .ring_request, .ring_done,
    .ring_en_sync, .ring_count, .ring_code, .track_up, .track_down, .track_discard
  );

  putik_rx_status status_bits (
    .clk_local, .local_rst_n, .flag_set, .track_discard, .shifted_sync, .clock_hold, .lost_sync, .status_clear,
    .status
  );

endmodule
