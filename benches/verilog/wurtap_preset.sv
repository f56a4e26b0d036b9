`timescale 1ps/1fs
// wurtap_logic with an optional tracking-state preset at reset release
module wurtap_preset #(
  parameter int PRESET_CODE  = -1,  // tracking code preset at reset release, -1 for a normal start
  // Sweep settings of cosim_logic. The sweep here is set by the char ports,
  // and these are accepted so that both wrappers take the same -P options.
  parameter int CHARACTERIZE = 0,
  parameter int CHAR_FIRST   = 0,
  parameter int CHAR_LAST    = 255,
  parameter int CHAR_SAMPLES = 15,
  parameter int CHAR_SLAVE   = 0
) (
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

  wurtap_logic u_logic (.*);

  // Tracking-state preset. Counting rising clk edges from rst_n, the preset
  // is written on the falling edge after edge 1, with the reset synchroniser
  // released, so the line is enabled half a clock before edge 2. The phase
  // drops the capture of edge 1, judges the captures of edges 2 to 4, and the
  // first update lands on edge 5. The preset waits for the falling edge
  // because ngspice's Icarus link loses an output change made at a rising
  // edge when a deposit follows it within the same picosecond.
  int clocks_since_reset = 0;

  always @(posedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) clocks_since_reset <= 0;
    else if (clocks_since_reset < 1) clocks_since_reset <= clocks_since_reset + 1;
  end

  initial if (PRESET_CODE > 255) $fatal(1, "wurtap_preset: PRESET_CODE %0d is not a code", PRESET_CODE);

  if (PRESET_CODE >= 0) begin : g_preset
    logic deposited = 1'b0;

    always @(negedge clk) begin
      if (rst_n === 1'b1 && clocks_since_reset == 1 && !deposited) begin
        if (enable !== 1'b1) $fatal(1, "wurtap_preset: enable must be high from reset for a preset");
        if (CHARACTERIZE != 0) deposit_sweep();
        else deposit_tracking();
        deposited = 1'b1;
      end
    end
  end

  typedef struct packed {
    logic [3:0]  coarse;
    logic [4:0]  fine;
    logic [8:0]  sel_a;
    logic [8:0]  sel_b;
    logic [15:0] blend;
  } bus_t;

  function automatic bus_t bus_at(input logic [7:0] n);
    bus_t bus;
    logic [4:0] slices_b;
    logic [15:0] thermometer;
    bus.coarse = n[7:4];
    bus.fine   = {1'b0, n[3:0]};
    slices_b   = bus.coarse[0] ? 5'd16 - bus.fine : bus.fine;
    bus.sel_a  = 9'h1ff << ({1'b0, bus.coarse[3:1]} + {3'd0, bus.coarse[0]});
    bus.sel_b  = 9'h1ff << bus.coarse[3:1];
    for (int k = 0; k < 16; k++) thermometer[k] = (k < slices_b);
    bus.blend  = thermometer;
    return bus;
  endfunction

  task automatic place_master(input logic [7:0] n);
    bus_t bus = bus_at(n);
    u_logic.u_master_decoder.coarse = bus.coarse;
    u_logic.u_master_decoder.fine   = bus.fine;
    u_logic.u_master_decoder.sel_a  = bus.sel_a;
    u_logic.u_master_decoder.sel_b  = bus.sel_b;
    u_logic.u_master_decoder.blend  = bus.blend;
    u_logic.u_master_decoder.busy   = 1'b0;
  endtask

  task automatic place_slave(input logic [7:0] n);
    bus_t bus = bus_at(n);
    u_logic.u_slave_decoder.coarse = bus.coarse;
    u_logic.u_slave_decoder.fine   = bus.fine;
    u_logic.u_slave_decoder.sel_a  = bus.sel_a;
    u_logic.u_slave_decoder.sel_b  = bus.sel_b;
    u_logic.u_slave_decoder.blend  = bus.blend;
    u_logic.u_slave_decoder.busy   = 1'b0;
  endtask

  task automatic deposit_tracking();
    logic [7:0] n;
    n = PRESET_CODE[7:0];

    u_logic.u_reset_sync.release_stage   = 1'b1;
    u_logic.u_reset_sync.rst_sync_n      = 1'b1;

    u_logic.u_loop.state                 = 3'd3;
    u_logic.u_loop.code                  = n;
    u_logic.u_loop.tracked_code          = n;
    u_logic.u_loop.line_enable           = 1'b1;
    u_logic.u_loop.detector_select_slave = 1'b0;
    u_logic.u_loop.slave_mode            = 1'b0;
    u_logic.u_loop.phase                 = 2'd0;
    u_logic.u_loop.high_count            = 2'd0;
    u_logic.u_loop.step_high             = 1'b0;
    u_logic.u_loop.locked                = 1'b0;
    u_logic.u_loop.lost                  = 1'b0;
    u_logic.u_loop.range_error           = 1'b0;
    u_logic.u_loop.last_up               = 1'b0;
    u_logic.u_loop.direction_valid       = 1'b0;
    u_logic.u_loop.reversal_history      = 2'b00;
    u_logic.u_loop.run_length            = 3'd0;

    place_master(n);
    place_slave(n);
  endtask

  // A sweep starts with both buses placed at the first code, or in a slave
  // sweep with the master held at PRESET_CODE, so the run spends no clocks
  // walking the bus up from 0.
  task automatic deposit_sweep();
    logic [7:0] first, held;
    first = CHAR_FIRST[7:0];
    held  = (CHAR_SLAVE != 0) ? PRESET_CODE[7:0] : first;

    u_logic.u_reset_sync.release_stage   = 1'b1;
    u_logic.u_reset_sync.rst_sync_n      = 1'b1;

    u_logic.u_loop.state                 = 3'd6;
    u_logic.u_loop.code                  = held;
    u_logic.u_loop.tracked_code          = held;
    u_logic.u_loop.line_enable           = 1'b1;
    u_logic.u_loop.slave_mode            = (CHAR_SLAVE != 0);
    u_logic.u_loop.detector_select_slave = (CHAR_SLAVE != 0);
    u_logic.u_loop.locked                = 1'b0;

    place_master(held);
    place_slave(first);
  endtask

endmodule
