// Bus decoding shared by the logic benches
package logic_tb_pkg;

  // Turnaround stage of a thermometer select, or -1 when sel is not one
  function automatic int turnaround_index(input logic [8:0] sel);
    int index;
    index = -1;
    for (int k = 0; k < 9; k++) begin
      if (sel[k] === 1'b1) begin
        if (index < 0) index = k;
      end else if (sel[k] === 1'b0) begin
        if (index >= 0) return -1;
      end else begin
        return -1;
      end
    end
    return index;
  endfunction

  // Slices on line B, or -1 when blend is not a thermometer code
  function automatic int thermometer_count(input logic [15:0] blend);
    int count;
    count = 0;
    for (int k = 0; k < 16; k++) begin
      if (blend[k] === 1'b1) begin
        if (count != k) return -1;
        count++;
      end else if (blend[k] !== 1'b0) begin
        return -1;
      end
    end
    return count;
  endfunction

  // Linear code that sets the bus delay (0 to 256), or -1 for a bus that is
  // malformed or has lines more than one coarse position apart
  function automatic int bus_code(input logic [8:0] sel_a, input logic [8:0] sel_b,
                                  input logic [15:0] blend);
    int position_a, position_b, slices_b;
    if (turnaround_index(sel_a) < 0 || turnaround_index(sel_b) < 0 || thermometer_count(blend) < 0)
      return -1;
    position_a = 2 * turnaround_index(sel_a);
    position_b = 2 * turnaround_index(sel_b) + 1;
    slices_b   = thermometer_count(blend);
    if (position_b == position_a + 1) return 16 * position_a + slices_b;
    if (position_a == position_b + 1) return 16 * position_b + 16 - slices_b;
    return -1;
  endfunction

  // 1 when the bus is the decoder's resting state for code n, not a state
  // between two coarse codes on its way there
  function automatic bit settled_bus(input int n, input logic [8:0] sel_a, input logic [8:0] sel_b,
                                     input logic [15:0] blend);
    int coarse, fine, stage_a, stage_b, slices_b;
    if (n < 0 || n > 255) return 0;
    coarse   = n / 16;
    fine     = n % 16;
    stage_a  = coarse / 2 + coarse % 2;
    stage_b  = coarse / 2;
    slices_b = (coarse % 2 == 1) ? 16 - fine : fine;
    return turnaround_index(sel_a) == stage_a && turnaround_index(sel_b) == stage_b
           && thermometer_count(blend) == slices_b;
  endfunction

endpackage
