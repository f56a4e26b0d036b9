`timescale 1ps/1fs
// d_cosim wrapper of wurtap_logic, registers at their bring-up values
module cosim_logic #(
  parameter int PRESET_CODE  = -1,  // tracking code deposited after reset, -1 for a normal start
  parameter int PRESET_PHASE = 0,   // clocks since the last update, see the deposit below
  parameter int CHARACTERIZE = 0,   // 1 sweeps CHAR_FIRST to CHAR_LAST once enabled
  parameter int CHAR_FIRST   = 0,
  parameter int CHAR_LAST    = 255,
  parameter int CHAR_SAMPLES = 15
) (
  input  logic [2:0]  in_vec,
  output logic [16:0] out_vec_high,    // out_vec[80:64]
  output logic [31:0] out_vec_middle,  // out_vec[63:32]
  output logic [31:0] out_vec_low      // out_vec[31:0]
);

  // The SPICE instance lists the ports in order, each most significant bit
  // first, so the deck writes in_vec as [early rst_n clk] and out_vec from
  // bit 80 down to bit 0, as it would for one 81-bit port. The output is cut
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

  localparam int ENABLE_DELAY = 4;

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

  logic [80:0] out_vec;
  logic        enable = 1'b0;

  wurtap_logic u_logic (
    .clk                   (clk),
    .rst_n                 (rst_n),
    .early                 (early),
    .enable                (enable),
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
    .char_slave            (1'b0),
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

  assign out_vec = {range_error, lost, locked, code, detector_select_slave,
                    slave_blend, slave_sel_b, slave_sel_a, blend, sel_b, sel_a, line_enable};
  assign {out_vec_high, out_vec_middle, out_vec_low} = out_vec;

  // Enable a few clocks after reset release, past the reset synchroniser
  int clocks_since_reset = 0;

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) clocks_since_reset <= 0;
    else if (clocks_since_reset < ENABLE_DELAY) clocks_since_reset <= clocks_since_reset + 1;
  end

  always @(negedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      enable = 1'b0;
    end else if (!enable && clocks_since_reset == ENABLE_DELAY) begin
      enable = 1'b1;
      if (PRESET_CODE >= 0) deposit_tracking();
    end
  end

  // Tracking state deposit, mid-cycle so the next rising edge sees all of it.
  // The loop is put in tracking at n = PRESET_CODE with the lock flag and the
  // lock detection clear. PRESET_PHASE counts the clocks since the last update,
  // so the first update lands on rising edge 4 - PRESET_PHASE after the deposit.
  // Use 0 for a full first update, since the sample taken at edge 1 still
  // comes from before the deposit, while the line was off.
  //
  // | PRESET_PHASE | First update | Samples in its majority             |
  // |--------------|--------------|-------------------------------------|
  // | 0            | edge 4       | edges 2 to 4                        |
  // | 1            | edge 3       | edges 1 to 3                        |
  // | 2            | edge 2       | edges 1 and 2, both high to step up |
  // | 3            | edge 1       | edge 1 alone                        |
  task automatic deposit_tracking();
    logic [7:0] n;
    logic [3:0] coarse;
    logic [4:0] fine, slices_b;
    logic [8:0] select_a, select_b;
    logic [15:0] thermometer;
    n = PRESET_CODE[7:0];
    coarse = n[7:4];
    fine = {1'b0, n[3:0]};
    slices_b = coarse[0] ? 5'd16 - fine : fine;
    select_a = 9'h1ff << (({1'b0, coarse} + 5'd1) >> 1);
    select_b = 9'h1ff << (coarse >> 1);
    for (int k = 0; k < 16; k++) thermometer[k] = (k < slices_b);

    u_logic.u_loop.state            = 3'd3;
    u_logic.u_loop.code             = n;
    u_logic.u_loop.line_enable      = 1'b1;
    u_logic.u_loop.phase            = PRESET_PHASE[1:0];
    u_logic.u_loop.high_count       = (PRESET_PHASE == 3) ? 2'd1 : 2'd0;
    u_logic.u_loop.locked           = 1'b0;
    u_logic.u_loop.lost             = 1'b0;
    u_logic.u_loop.range_error      = 1'b0;
    u_logic.u_loop.direction_valid  = 1'b0;
    u_logic.u_loop.reversal_history = 2'b00;
    u_logic.u_loop.run_length       = 3'd0;

    u_logic.u_master_decoder.coarse = coarse;
    u_logic.u_master_decoder.fine   = fine;
    u_logic.u_master_decoder.sel_a  = select_a;
    u_logic.u_master_decoder.sel_b  = select_b;
    u_logic.u_master_decoder.blend  = thermometer;
    u_logic.u_master_decoder.busy   = 1'b0;

    u_logic.u_slave_decoder.coarse  = coarse;
    u_logic.u_slave_decoder.fine    = fine;
    u_logic.u_slave_decoder.sel_a   = select_a;
    u_logic.u_slave_decoder.sel_b   = select_b;
    u_logic.u_slave_decoder.blend   = thermometer;
    u_logic.u_slave_decoder.busy    = 1'b0;
  endtask

endmodule
