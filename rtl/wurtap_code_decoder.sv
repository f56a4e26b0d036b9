// Code bus decoder for one set of segments.
//
// The decoder turns the linear code n = 16c + f into the thermometer turnaround
// selects of lines A and B (high at the turnaround stage and every stage
// beyond it) and the thermometer blend of the interpolator. It
// walks towards its target one move per clock, where a move either changes
// the blend with both selects held, or moves the line that carries no blend
// weight by one coarse position. A select therefore never changes while its
// line carries weight, and the delay changes by at most one coarse step per
// clock however far the target jumps.
module wurtap_code_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  target,  // next value of the code register, so the first move lands with it
  input  logic        target_may_move,  // low only on clocks at which target holds its last value
  output logic [8:0]  sel_a,
  output logic [8:0]  sel_b,
  output logic [15:0] blend,
  output logic        busy     // moves still pending after this clock
);

  // Bus state as (coarse, fine) with fine = 16 allowed. (c, 16) puts every
  // slice on the line that carries (c + 1, 0), with the idle line still placed
  // for c, one coarse step ahead of the weighted edge instead of one behind.
  // Its delay differs from (c + 1, 0) only by the idle edge's coupling into the
  // summing node, which the line bench measures as the boundary DNL.
  logic [3:0] coarse, coarse_next;
  logic [4:0] fine, fine_next;
  logic [3:0] target_coarse;
  logic [4:0] target_fine;

  assign target_coarse = target[7:4];
  assign target_fine   = {1'b0, target[3:0]};

  // One move towards the target
  always_comb begin
    coarse_next = coarse;
    fine_next   = fine;
    if (target_coarse == coarse) begin
      fine_next = target_fine;
    end else if (target_coarse > coarse) begin
      if (fine != 5'd16) begin
        fine_next = 5'd16;
      end else begin
        coarse_next = coarse + 4'd1;
        fine_next   = 5'd0;
      end
    end else begin
      if (fine != 5'd0) begin
        fine_next = 5'd0;
      end else begin
        coarse_next = coarse - 4'd1;
        fine_next   = 5'd16;
      end
    end
  end

  // Line positions and slices on B
  logic [3:0] stage_a, stage_b;
  logic [4:0] slices_b;
  logic [15:0] blend_next;

  assign stage_a  = {1'b0, coarse_next[3:1]} + {3'd0, coarse_next[0]};
  assign stage_b  = {1'b0, coarse_next[3:1]};
  assign slices_b = coarse_next[0] ? (5'd16 - fine_next) : fine_next;

  always_comb begin
    for (int k = 0; k < 16; k++) begin
      blend_next[k] = (5'(k) < slices_b);
    end
  end

  // Once the bus has reached its target it stands still until the target
  // moves, which is at most one clock in four while the loop tracks. The gate
  // opens for a pending move or a target that may move, both known early in the
  // clock, so the late target stays off the gate's path. While the gate is shut
  // the next bus state equals the present one, so the flops need no load enable
  // of their own, which would put a mux at the end of the loop's longest paths.
  logic bus_clk;

  wurtap_clock_gate u_bus_gate (.clk(clk), .enable(busy || target_may_move), .gated_clk(bus_clk));

`ifndef SYNTHESIS
  // The gate holds the bus right only if a clock it stops would not have moved it
  always @(posedge clk) begin
    if (rst_n && !(busy || target_may_move) && (coarse_next != coarse || fine_next != fine))
      $fatal(1, "code decoder: a move was due while its clock was stopped");
  end
`endif

  // Registered bus, so no decode glitch reaches a segment
  always_ff @(posedge bus_clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse <= 4'd0;
      fine   <= 5'd0;
      sel_a  <= 9'h1ff;
      sel_b  <= 9'h1ff;
      blend  <= 16'd0;
      busy   <= 1'b0;
    end else begin
      coarse <= coarse_next;
      fine   <= fine_next;
      sel_a  <= 9'h1ff << stage_a;
      sel_b  <= 9'h1ff << stage_b;
      blend  <= blend_next;
      busy   <= (coarse_next != target_coarse) || (fine_next != target_fine);
    end
  end

endmodule
