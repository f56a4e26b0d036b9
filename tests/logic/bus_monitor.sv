// Code bus checker, sampled once per clock
//
// A line select may only change while its line carries no blend weight, both
// before and after the change. Every sample must also be a valid bus (thermometer
// selects, thermometer blend, lines one coarse position apart), and the bus
// delay may move by at most one coarse step per clock.
module bus_monitor #(
  parameter string NAME = "bus"
) (
  input logic        clk,
  input logic        rst_n,
  input logic [8:0]  sel_a,
  input logic [8:0]  sel_b,
  input logic [15:0] blend
);
  import logic_tb_pkg::*;

  int violations = 0;
  int moves_up = 0;
  int moves_down = 0;
  int checked_clocks = 0;

  logic [8:0]  previous_sel_a, previous_sel_b;
  logic [15:0] previous_blend;
  bit          previous_valid = 0;

  task automatic report(input string message);
    violations++;
    if (violations <= 5)
      $display("  %s bus at %0t ps: %s (sel_a %b sel_b %b blend %b)", NAME, $time, message,
               sel_a, sel_b, blend);
  endtask

  // Sample mid-cycle, after every registered change
  always @(negedge clk) begin
    if (rst_n !== 1'b1) begin
      previous_valid = 0;
    end else begin
      int code_now, code_before, slices_now, slices_before;
      checked_clocks++;
      code_now   = bus_code(sel_a, sel_b, blend);
      slices_now = thermometer_count(blend);
      if (code_now < 0) report("malformed bus");

      if (previous_valid && code_now >= 0) begin
        code_before   = bus_code(previous_sel_a, previous_sel_b, previous_blend);
        slices_before = thermometer_count(previous_blend);

        if (sel_a !== previous_sel_a) begin
          if (slices_before != 16 || slices_now != 16) report("line A moved while weighted");
          if (turnaround_index(sel_a) > turnaround_index(previous_sel_a)) moves_up++;
          else moves_down++;
        end
        if (sel_b !== previous_sel_b) begin
          if (slices_before != 0 || slices_now != 0) report("line B moved while weighted");
          if (turnaround_index(sel_b) > turnaround_index(previous_sel_b)) moves_up++;
          else moves_down++;
        end
        if (code_now - code_before > 16 || code_before - code_now > 16)
          report("delay jumped by more than one coarse step");
      end

      previous_sel_a = sel_a;
      previous_sel_b = sel_b;
      previous_blend = blend;
      previous_valid = (code_now >= 0);
    end
  end

endmodule
