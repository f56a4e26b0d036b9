`timescale 1ps/1fs
// d_cosim wrapper of the loop logic with behavioural segments, for the settling run
module cosim_loop #(
  parameter int PRESET_CODE  = -1,  // passed to cosim_logic
  parameter int PRESET_PHASE = 0
) (
  input  logic [4:0]  in_vec,
  output logic [18:0] out_vec_high,    // out_vec[82:64]
  output logic [31:0] out_vec_middle,  // out_vec[63:32]
  output logic [31:0] out_vec_low      // out_vec[31:0]
);

  // The deck lists in_vec as [dqs_in strobe_in early rst_n clk] and out_vec
  // from bit 82 down to bit 0, as in cosim_logic, which explains the split
  // into three ports. Bits 82:2 are out_vec[80:0] of cosim_logic.
  //
  // | Vector  | Bits | Signal                                      |
  // |---------|------|---------------------------------------------|
  // | in_vec  | 0    | clk                                         |
  // | in_vec  | 1    | rst_n                                       |
  // | in_vec  | 2    | early                                       |
  // | in_vec  | 3    | strobe_in, the reference into segment 1     |
  // | in_vec  | 4    | dqs_in, the strobe into the slave segment   |
  // | out_vec | 0    | slave_out, dqs_in after one slave segment   |
  // | out_vec | 1    | fb, strobe_in after four master segments    |
  // | out_vec | 2    | line_enable                                 |
  // | out_vec | 11:3 | sel_a[8:0], and so on up to range_error     |
  //
  // Segment delays come from segment_delay.mem in the working directory,
  // read at time 0: 256 lines, line n holding the delay of one segment at
  // code n in femtoseconds as a hexadecimal integer (833.3 ps is cb735).
  // Every edge is delayed on its own (transport delay), with the delay of
  // the code on the bus when the edge enters the segment.

  logic [80:0] logic_out;
  logic [82:0] out_vec;
  logic        strobe_in, dqs_in, fb, slave_out;

  assign strobe_in = in_vec[3];
  assign dqs_in    = in_vec[4];

  cosim_logic #(
    .PRESET_CODE  (PRESET_CODE),
    .PRESET_PHASE (PRESET_PHASE)
  ) u_cosim_logic (
    .in_vec         (in_vec[2:0]),
    .out_vec_high   (logic_out[80:64]),
    .out_vec_middle (logic_out[63:32]),
    .out_vec_low    (logic_out[31:0])
  );

  assign out_vec = {logic_out, fb, slave_out};
  assign {out_vec_high, out_vec_middle, out_vec_low} = out_vec;

  // Delay table
  logic [31:0] segment_delay_fs [0:255];

  initial begin
    for (int n = 0; n < 256; n++) segment_delay_fs[n] = 'x;
    $readmemh("segment_delay.mem", segment_delay_fs);
    for (int n = 0; n < 256; n++) begin
      if ($isunknown(segment_delay_fs[n])) begin
        $display("cosim_loop: segment_delay.mem has no delay for code %0d", n);
        $fatal(1, "cosim_loop: no segment delay table");
      end
    end
  end

  // Code that sets a bus delay, (c, 16) counting as 16c + 16
  function automatic int bus_code(input logic [8:0] select_a, input logic [8:0] select_b,
                                  input logic [15:0] thermometer);
    int stage_a, stage_b, slices_b;
    stage_a = 8;
    stage_b = 8;
    slices_b = 0;
    // a thermometer select: the turnaround is its lowest set bit
    for (int k = 8; k >= 0; k--) begin
      if (select_a[k]) stage_a = k;
      if (select_b[k]) stage_b = k;
    end
    for (int k = 0; k < 16; k++) slices_b += thermometer[k];
    if (2 * stage_b + 1 > 2 * stage_a) return 32 * stage_a + slices_b;
    return 16 * (2 * stage_b + 1) + 16 - slices_b;
  endfunction

  function automatic real segment_delay_ps(input int n);
    if (n > 255) n = 255;
    return segment_delay_fs[n] / 1000.0;
  endfunction

  // Segments: four in series for fb, one for the slave
  logic line_input;
  real  master_delay_ps, slave_delay_ps;

  assign line_input = strobe_in & logic_out[0];

  always @(line_input) begin
    master_delay_ps = 4.0 * segment_delay_ps(bus_code(logic_out[9:1], logic_out[18:10], logic_out[34:19]));
    fb <= #(master_delay_ps) line_input;
  end

  always @(dqs_in) begin
    slave_delay_ps = segment_delay_ps(bus_code(logic_out[43:35], logic_out[52:44], logic_out[68:53]));
    slave_out <= #(slave_delay_ps) dqs_in;
  end

  initial begin
    fb = 1'b0;
    slave_out = 1'b0;
  end

endmodule
