`timescale 1ps/1ps
// Reset test of wurtap_logic and the preset wrapper: no output may be unknown after reset release
module reset_tb;

  logic        clk = 1'b0, rst_n = 1'b0, early = 1'b0;
  logic        enable = 1'b1, freeze = 1'b0, restart = 1'b0, characterize = 1'b0;
  logic [3:0]  range_low = 4'd0, range_high = 4'd15;
  logic        override_enable = 1'b0;
  logic [7:0]  override_code = 8'd0;
  logic [7:0]  char_first = 8'd0, char_last = 8'd255, char_samples = 8'd15;
  logic        char_slave = 1'b0;

  logic        line_enable, detector_select_slave, locked, lost, range_error, char_done;
  logic [8:0]  sel_a, sel_b, slave_sel_a, slave_sel_b;
  logic [15:0] blend, slave_blend;
  logic [7:0]  code, char_lock_code, char_width, char_transitions;
  logic [2:0]  state;

  wurtap_logic dut (.*);

  logic        preset_line_enable, preset_detector_select_slave, preset_locked, preset_lost;
  logic        preset_range_error, preset_char_done;
  logic [8:0]  preset_sel_a, preset_sel_b, preset_slave_sel_a, preset_slave_sel_b;
  logic [15:0] preset_blend, preset_slave_blend;
  logic [7:0]  preset_code, preset_char_lock_code, preset_char_width, preset_char_transitions;
  logic [2:0]  preset_state;

  wurtap_preset #(.PRESET_CODE(100)) preset_dut (
    .clk, .rst_n, .early, .enable, .freeze, .restart, .characterize, .range_low, .range_high,
    .override_enable, .override_code, .char_first, .char_last, .char_samples, .char_slave,
    .line_enable           (preset_line_enable),
    .sel_a                 (preset_sel_a),
    .sel_b                 (preset_sel_b),
    .blend                 (preset_blend),
    .slave_sel_a           (preset_slave_sel_a),
    .slave_sel_b           (preset_slave_sel_b),
    .slave_blend           (preset_slave_blend),
    .detector_select_slave (preset_detector_select_slave),
    .code                  (preset_code),
    .locked                (preset_locked),
    .lost                  (preset_lost),
    .range_error           (preset_range_error),
    .state                 (preset_state),
    .char_done             (preset_char_done),
    .char_lock_code        (preset_char_lock_code),
    .char_width            (preset_char_width),
    .char_transitions      (preset_char_transitions)
  );

  // 100 MHz logic clock, early toggling at the strobe rate
  always #5000 clk = ~clk;
  always #2500 early = ~early;

  // Every output port, in port order, of the logic and then of the preset wrapper
  localparam int PORTS = 17;
  localparam int OUTPUTS = 2 * PORTS;
  string port_names [PORTS] = '{
    "line_enable", "sel_a", "sel_b", "blend", "slave_sel_a", "slave_sel_b", "slave_blend",
    "detector_select_slave", "code", "locked", "lost", "range_error", "state", "char_done",
    "char_lock_code", "char_width", "char_transitions"};
  bit unknown [OUTPUTS];

  function automatic bit has_unknown(input logic [15:0] value);
    return (^value === 1'bx);
  endfunction

  task automatic check_outputs(input string when);
    logic [15:0] values [OUTPUTS];
    values = '{
      16'(line_enable), 16'(sel_a), 16'(sel_b), blend, 16'(slave_sel_a), 16'(slave_sel_b),
      slave_blend, 16'(detector_select_slave), 16'(code), 16'(locked), 16'(lost),
      16'(range_error), 16'(state), 16'(char_done), 16'(char_lock_code), 16'(char_width),
      16'(char_transitions),
      16'(preset_line_enable), 16'(preset_sel_a), 16'(preset_sel_b), preset_blend, 16'(preset_slave_sel_a),
      16'(preset_slave_sel_b), preset_slave_blend, 16'(preset_detector_select_slave), 16'(preset_code),
      16'(preset_locked), 16'(preset_lost), 16'(preset_range_error), 16'(preset_state), 16'(preset_char_done),
      16'(preset_char_lock_code), 16'(preset_char_width), 16'(preset_char_transitions)};
    for (int i = 0; i < OUTPUTS; i++) begin
      if (has_unknown(values[i])) begin
        if (!unknown[i])
          $display("unknown output %s%s %s", (i < PORTS) ? "" : "preset_dut.", port_names[i % PORTS], when);
        unknown[i] = 1;
      end
    end
  endtask

  initial begin
    int count;
    repeat (4) @(posedge clk);
    check_outputs("during reset");
    @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check_outputs("after reset release");
    repeat (20) @(posedge clk);
    #1;
    check_outputs("after 20 cycles");
    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
