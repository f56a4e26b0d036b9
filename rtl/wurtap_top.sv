// Logic of the DLL with its APB register block.
//
// The registers run on pclk and the loop on clk, the strobe clock divided by
// four. Control levels cross by synchronisers, the range, override and sweep
// words by handshakes, and the status returns as synchronised flags and one
// handshaked snapshot. A clock monitor on pclk watches a heartbeat from clk.
module wurtap_top #(
  parameter int NO_CLOCK_CYCLES     = 32,
  parameter int LOCK_TIMEOUT_CYCLES = 800
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pclk,
  input  logic        presetn,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Segments and detector
  input  logic        early,
  output logic        line_enable,
  output logic [8:0]  sel_a,
  output logic [8:0]  sel_b,
  output logic [15:0] blend,
  output logic [8:0]  slave_sel_a,
  output logic [8:0]  slave_sel_b,
  output logic [15:0] slave_blend,
  output logic        detector_select_slave
);

  // Reset synchronisers
  logic register_rst_n, loop_rst_n;

  wurtap_reset_sync u_register_reset (
    .clk        (pclk),
    .rst_n      (presetn),
    .rst_sync_n (register_rst_n)
  );

  wurtap_reset_sync u_loop_reset (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (loop_rst_n)
  );

  // Register side
  logic       enable, freeze, restart, characterize, char_slave;
  logic [3:0] range_low, range_high;
  logic       override_enable;
  logic [7:0] override_code;
  logic [7:0] char_first, char_last, char_samples;
  logic       range_write, override_write, char_config_write;
  logic       clear_no_clock, clear_timeout;
  logic       status_locked, status_lost, status_range_error;
  logic       no_clock, timeout;
  logic       control_busy, restart_busy;
  logic [2:0] status_state;
  logic [7:0] status_code;
  logic       status_char_done;
  logic [7:0] status_char_lock_code, status_char_width, status_char_transitions;

  wurtap_registers u_registers (
    .pclk              (pclk),
    .rst_n             (register_rst_n),
    .psel              (psel),
    .penable           (penable),
    .pwrite            (pwrite),
    .paddr             (paddr),
    .pwdata            (pwdata),
    .prdata            (prdata),
    .pready            (pready),
    .pslverr           (pslverr),
    .enable            (enable),
    .freeze            (freeze),
    .restart           (restart),
    .characterize      (characterize),
    .char_slave        (char_slave),
    .range_low         (range_low),
    .range_high        (range_high),
    .range_write       (range_write),
    .override_enable   (override_enable),
    .override_code     (override_code),
    .override_write    (override_write),
    .char_first        (char_first),
    .char_last         (char_last),
    .char_samples      (char_samples),
    .char_config_write (char_config_write),
    .clear_no_clock    (clear_no_clock),
    .clear_timeout     (clear_timeout),
    .locked            (status_locked),
    .lost              (status_lost),
    .range_error       (status_range_error),
    .no_clock          (no_clock),
    .timeout           (timeout),
    .busy              (control_busy || restart_busy),
    .state             (status_state),
    .code              (status_code),
    .char_done         (status_char_done),
    .char_lock_code    (status_char_lock_code),
    .char_width        (status_char_width),
    .char_transitions  (status_char_transitions)
  );

  // Control levels to clk
  logic loop_enable_sync, loop_freeze, loop_characterize, loop_char_slave;

  wurtap_sync_bit u_enable_sync (
    .clk (clk), .rst_n (loop_rst_n), .data (enable), .synced (loop_enable_sync));

  wurtap_sync_bit u_freeze_sync (
    .clk (clk), .rst_n (loop_rst_n), .data (freeze), .synced (loop_freeze));

  wurtap_sync_bit u_char_slave_sync (
    .clk (clk), .rst_n (loop_rst_n), .data (char_slave), .synced (loop_char_slave));

  // The loop takes char_slave when characterize rises. characterize gets one
  // more flop, so when both are written at once char_slave is never late.
  wurtap_sync_bit #(.STAGES(3)) u_characterize_sync (
    .clk (clk), .rst_n (loop_rst_n), .data (characterize), .synced (loop_characterize));

  // Restart
  logic loop_restart;

  wurtap_sync_pulse u_restart_crossing (
    .source_clk        (pclk),
    .source_rst_n      (register_rst_n),
    .source_pulse      (restart),
    .source_busy       (restart_busy),
    .destination_clk   (clk),
    .destination_rst_n (loop_rst_n),
    .destination_pulse (loop_restart)
  );

  // Control words to clk, with the range, override and sweep settings in one
  // handshake. The override enable travels with its code, so the loop never
  // applies it to a stale code. Separate handshakes would run in lockstep on
  // the same clocks and resets, so one handshake moves the words at the same
  // clocks with a third of the flops.
  logic [7:0]  loop_range;
  logic [8:0]  loop_override;
  logic [23:0] loop_char_config;
  logic        control_valid;

  wurtap_handshake #(.WIDTH(41), .RESET_VALUE({24'h0F_FF_00, 9'd0, 8'hF0})) u_control_crossing (
    .source_clk        (pclk),
    .source_rst_n      (register_rst_n),
    .source_word       ({char_samples, char_last, char_first, override_enable, override_code,
                         range_high, range_low}),
    .source_write      (range_write || override_write || char_config_write),
    .source_busy       (control_busy),
    .destination_clk   (clk),
    .destination_rst_n (loop_rst_n),
    .destination_word  ({loop_char_config, loop_override, loop_range}),
    .destination_valid (control_valid)
  );

  // After a reset of the loop domain alone, enable waits until the words have
  // arrived again, so the loop never starts on reset values.
  logic loop_enable;

  assign loop_enable = loop_enable_sync && control_valid;

  // Loop
  logic [7:0] code, char_lock_code, char_width, char_transitions;
  logic [2:0] state;
  logic       locked, lost, range_error, char_done;

  wurtap_logic u_logic (
    .clk                   (clk),
    .rst_n                 (rst_n),
    .early                 (early),
    .enable                (loop_enable),
    .freeze                (loop_freeze),
    .restart               (loop_restart),
    .characterize          (loop_characterize),
    .range_low             (loop_range[3:0]),
    .range_high            (loop_range[7:4]),
    .override_enable       (loop_override[8]),
    .override_code         (loop_override[7:0]),
    .char_first            (loop_char_config[7:0]),
    .char_last             (loop_char_config[15:8]),
    .char_samples          (loop_char_config[23:16]),
    .char_slave            (loop_char_slave),
    .line_enable           (line_enable),
    .sel_a                 (sel_a),
    .sel_b                 (sel_b),
    .blend                 (blend),
    .slave_sel_a           (slave_sel_a),
    .slave_sel_b           (slave_sel_b),
    .slave_blend           (slave_blend),
    .detector_select_slave (detector_select_slave),
    .code                  (code),
    .locked                (locked),
    .lost                  (lost),
    .range_error           (range_error),
    .state                 (state),
    .char_done             (char_done),
    .char_lock_code        (char_lock_code),
    .char_width            (char_width),
    .char_transitions      (char_transitions)
  );

  // Status flags to pclk
  wurtap_sync_bit u_locked_sync (
    .clk (pclk), .rst_n (register_rst_n), .data (locked), .synced (status_locked));

  wurtap_sync_bit u_lost_sync (
    .clk (pclk), .rst_n (register_rst_n), .data (lost), .synced (status_lost));

  // Status snapshot to pclk, so CODE, STATE and CHAR_RESULT are never read torn.
  // RANGE_ERROR travels in it too, since software that sees the flag reads the
  // parked STATE and CODE next, and a flag on its own synchroniser runs a
  // round trip ahead of them.
  logic [36:0] status_word;

  // The sweep results change only in a sweep, so they are held behind a gate of their own
  wurtap_handshake #(.WIDTH(37), .SPLIT(25)) u_status_crossing (
    .source_clk        (clk),
    .source_rst_n      (loop_rst_n),
    .source_word       ({range_error, state, code, char_done, char_lock_code, char_width, char_transitions}),
    .source_write      (1'b0),
    .source_busy       (),
    .destination_clk   (pclk),
    .destination_rst_n (register_rst_n),
    .destination_word  (status_word),
    .destination_valid ()
  );

  assign {status_range_error, status_state, status_code, status_char_done, status_char_lock_code,
          status_char_width, status_char_transitions} = status_word;

  // Heartbeat for the clock monitor, a toggle every four clocks
  logic [1:0] heartbeat_count;
  logic       heartbeat;

  always_ff @(posedge clk or negedge loop_rst_n) begin
    if (!loop_rst_n) begin
      heartbeat_count <= 2'd0;
      heartbeat       <= 1'b0;
    end else begin
      heartbeat_count <= heartbeat_count + 2'd1;
      if (heartbeat_count == 2'd3) heartbeat <= !heartbeat;
    end
  end

  wurtap_clock_monitor #(
    .NO_CLOCK_CYCLES     (NO_CLOCK_CYCLES),
    .LOCK_TIMEOUT_CYCLES (LOCK_TIMEOUT_CYCLES)
  ) u_clock_monitor (
    .pclk           (pclk),
    .rst_n          (register_rst_n),
    .heartbeat      (heartbeat),
    .enable         (enable),
    .locked         (status_locked),
    .clear_no_clock (clear_no_clock),
    .clear_timeout  (clear_timeout),
    .no_clock       (no_clock),
    .timeout        (timeout)
  );

endmodule
