// Loop logic of the master-slave DLL.
//
// The loop sequencer drives the master code, and two code decoders turn the
// master and slave codes into their select and blend buses. The slave bus
// follows the master bus while the loop tracks, holds its last tracked code
// while a search runs or freeze is set, and takes the swept code in a
// characterization sweep of the slave. Control inputs are taken as synchronous
// to clk, since the register block will synchronise them.
module wurtap_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,

  // Control
  input  logic        enable,
  input  logic        freeze,
  input  logic        restart,
  input  logic        characterize,
  input  logic [3:0]  range_low,
  input  logic [3:0]  range_high,
  input  logic        override_enable,
  input  logic [7:0]  override_code,
  input  logic [7:0]  char_first,
  input  logic [7:0]  char_last,
  input  logic [7:0]  char_samples,
  input  logic        char_slave,

  // Segments and detector
  output logic        line_enable,
  output logic [8:0]  sel_a,
  output logic [8:0]  sel_b,
  output logic [15:0] blend,
  output logic [8:0]  slave_sel_a,
  output logic [8:0]  slave_sel_b,
  output logic [15:0] slave_blend,
  output logic        detector_select_slave,

  // Status
  output logic [7:0]  code,
  output logic        locked,
  output logic        lost,
  output logic        range_error,
  output logic [2:0]  state,
  output logic        char_done,
  output logic [7:0]  char_lock_code,
  output logic [7:0]  char_width,
  output logic [7:0]  char_transitions
);

  logic       rst_sync_n;
  logic [7:0] master_target, slave_target, sweep_target;
  logic       master_busy, slave_busy, sweep_active, targets_may_move;
  logic       early_sample;

  wurtap_reset_sync u_reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // Sample early in one flop and use only the flop. The detector retimes early
  // on the strobe clock's falling edge and the divider runs on its rising edge,
  // so early changes about half a strobe period from clk on either side (1.34 ns
  // before and 1.09 ns after at 400 MHz, detector bench).
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) early_sample <= 1'b0;
    else             early_sample <= early;
  end

  wurtap_loop u_loop (
    .clk                   (clk),
    .rst_n                 (rst_sync_n),
    .enable                (enable),
    .freeze                (freeze),
    .restart               (restart),
    .characterize          (characterize),
    .char_slave            (char_slave),
    .range_low             (range_low),
    .range_high            (range_high),
    .override_enable       (override_enable),
    .override_code         (override_code),
    .early                 (early_sample),
    .bus_busy              (master_busy || slave_busy),
    .master_busy           (master_busy),
    .slave_busy            (slave_busy),
    .sweep_target          (sweep_target),
    .master_target         (master_target),
    .slave_target          (slave_target),
    .targets_may_move      (targets_may_move),
    .code                  (code),
    .line_enable           (line_enable),
    .detector_select_slave (detector_select_slave),
    .sweep_active          (sweep_active),
    .locked                (locked),
    .lost                  (lost),
    .range_error           (range_error),
    .state                 (state)
  );

  wurtap_char_sweep u_char_sweep (
    .clk         (clk),
    .rst_n       (rst_sync_n),
    .active      (sweep_active),
    .first_code  (char_first),
    .last_code   (char_last),
    .samples     (char_samples),
    .early       (early_sample),
    .bus_busy    (master_busy || slave_busy),
    .target      (sweep_target),
    .done        (char_done),
    .lock_code   (char_lock_code),
    .width       (char_width),
    .transitions (char_transitions)
  );

  wurtap_code_decoder u_master_decoder (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .target          (master_target),
    .target_may_move (targets_may_move),
    .sel_a           (sel_a),
    .sel_b           (sel_b),
    .blend           (blend),
    .busy            (master_busy)
  );

  wurtap_code_decoder u_slave_decoder (
    .clk             (clk),
    .rst_n           (rst_sync_n),
    .target          (slave_target),
    .target_may_move (targets_may_move),
    .sel_a           (slave_sel_a),
    .sel_b           (slave_sel_b),
    .blend           (slave_blend),
    .busy            (slave_busy)
  );

endmodule
