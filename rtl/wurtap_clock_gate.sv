// Clock gate: the enable is latched while the clock is low
//
// The gate only saves clock power, and the logic is right with or without it.
// A register with a load enable keeps it behind the gate, and a register that
// loads its next state on every clock sits behind a gate that is shut only
// while that next state equals its present one. Synthesis maps the gate to the
// flow's integrated clock-gating cell.
module wurtap_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  OPENROAD_CLKGATE u_gate (.CK(clk), .E(enable), .GCK(gated_clk));
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk && enable_latched;
`endif

endmodule
