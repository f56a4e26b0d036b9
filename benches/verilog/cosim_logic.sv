`timescale 1ps/1fs
// d_cosim wrapper of wurtap_preset, enabled from reset, registers at their bring-up values
module cosim_logic #(
  parameter int PRESET_CODE  = -1,  // tracking code preset at reset release, see wurtap_preset
  parameter int CHARACTERIZE = 0,   // 1 sweeps CHAR_FIRST to CHAR_LAST from reset release
  parameter int CHAR_FIRST   = 0,
  parameter int CHAR_LAST    = 255,
  parameter int CHAR_SAMPLES = 15,
  parameter int CHAR_SLAVE   = 0,   // 1 sweeps the slave, the master held at PRESET_CODE
  parameter int UPDATES      = 0    // window_full after this many tracking updates, 0 for the first reversal
) (
  input  logic [2:0]  in_vec,
  output logic [17:0] out_vec_high,    // out_vec[81:64]
  output logic [31:0] out_vec_middle,  // out_vec[63:32]
  output logic [31:0] out_vec_low      // out_vec[31:0]
);

  // The SPICE instance lists the ports in order, each most significant bit
  // first, so the deck writes in_vec as [early rst_n clk] and out_vec from
  // bit 81 down to bit 0, as it would for one 82-bit port. The output is cut
  // into ports of 32 bits or less because the Icarus shim of d_cosim keeps
  // one 32-bit word per port, and a wider port hangs ngspice.
  //
  // | Vector  | Bits  | Signal                |
  // |---------|-------|-----------------------|
  // | in_vec  | 0     | clk                   |
  // | in_vec  | 1     | rst_n                 |
  // | in_vec  | 2     | early                 |
  // | out_vec | 0     | line_enable           |
  // | out_vec | 9:1   | sel_a[8:0]            |
  // | out_vec | 18:10 | sel_b[8:0]            |
  // | out_vec | 34:19 | blend[15:0]           |
  // | out_vec | 43:35 | slave_sel_a[8:0]      |
  // | out_vec | 52:44 | slave_sel_b[8:0]      |
  // | out_vec | 68:53 | slave_blend[15:0]     |
  // | out_vec | 69    | detector_select_slave |
  // | out_vec | 77:70 | code[7:0]             |
  // | out_vec | 78    | locked                |
  // | out_vec | 79    | lost                  |
  // | out_vec | 80    | range_error           |
  // | out_vec | 81    | window_full           |
  //
  // window_full rises one clock after the code first turns back, where a
  // transistor run from a preset has what it measures, so the deck stops
  // there. With UPDATES set it rises one clock after that many updates
  // instead, which the long run counts because a step across a coarse
  // boundary takes a clock more than the others.

  logic clk, rst_n, early;

  assign clk   = in_vec[0];
  assign rst_n = in_vec[1];
  assign early = in_vec[2];

  logic        line_enable, detector_select_slave, locked, lost, range_error;
  logic [8:0]  sel_a, sel_b, slave_sel_a, slave_sel_b;
  logic [15:0] blend, slave_blend;
  logic [7:0]  code;
  logic [2:0]  state;
  logic        char_done;
  logic [7:0]  char_lock_code, char_width, char_transitions;

  logic [81:0] out_vec;

  wurtap_preset #(
    .PRESET_CODE  (PRESET_CODE),
    .CHARACTERIZE (CHARACTERIZE),
    .CHAR_FIRST   (CHAR_FIRST),
    .CHAR_LAST    (CHAR_LAST),
    .CHAR_SAMPLES (CHAR_SAMPLES),
    .CHAR_SLAVE   (CHAR_SLAVE)
  ) u_preset (
    .clk                   (clk),
    .rst_n                 (rst_n),
    .early                 (early),
    .enable                (1'b1),
    .freeze                (1'b0),
    .restart               (1'b0),
    .characterize          (CHARACTERIZE != 0),
    .range_low             (4'd0),
    .range_high            (4'd15),
    .override_enable       (1'b0),
    .override_code         (8'd0),
    .char_first            (8'(CHAR_FIRST)),
    .char_last             (8'(CHAR_LAST)),
    .char_samples          (8'(CHAR_SAMPLES)),
    .char_slave            (CHAR_SLAVE != 0),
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

  // the sweep's results reach the bench through the simulator's log
  always @(posedge char_done)
    $display("char_result lock_code=%0d width=%0d transitions=%0d", char_lock_code, char_width, char_transitions);

  // First reversal of the code, one code a step, or the count of updates.
  // Updates are counted only from one tracking clock to the next, so the
  // preset's own jump from n = 0 is never one.
  logic [7:0] last_code = 8'd0;
  logic [2:0] last_state = 3'd0;
  logic       moved = 1'b0, moved_up = 1'b0, window_full = 1'b0;
  int         updates = 0;

  always @(posedge clk) begin
    if (code == last_code + 8'd1 || code + 8'd1 == last_code) begin
      if (UPDATES == 0 && moved && (code > last_code) != moved_up) window_full <= 1'b1;
      moved    <= 1'b1;
      moved_up <= (code > last_code);
    end
    if (code != last_code && state == 3'd3 && last_state == 3'd3) begin
      if (UPDATES > 0 && updates + 1 >= UPDATES) window_full <= 1'b1;
      updates <= updates + 1;
    end
    last_code  <= code;
    last_state <= state;
  end

  assign out_vec = {window_full, range_error, lost, locked, code, detector_select_slave,
                    slave_blend, slave_sel_b, slave_sel_a, blend, sel_b, sel_a, line_enable};
  assign {out_vec_high, out_vec_middle, out_vec_low} = out_vec;

endmodule
