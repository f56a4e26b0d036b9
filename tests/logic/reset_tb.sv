`timescale 1ps/1ps
// Reset test of wurtap_logic: no output may be unknown after reset release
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

  // 100 MHz logic clock, early toggling at the strobe rate
  always #5000 clk = ~clk;
  always #2500 early = ~early;

  // Every output port, in port order
  localparam int OUTPUTS = 17;
  string names [OUTPUTS] = '{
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
      16'(char_transitions)};
    for (int i = 0; i < OUTPUTS; i++) begin
      if (has_unknown(values[i])) begin
        if (!unknown[i]) $display("unknown output %s %s", names[i], when);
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
