// Strobe clock and lock time monitor in the pclk domain.
//
// The loop domain toggles heartbeat every four logic clocks. While the loop is
// enabled, NO_CLOCK_CYCLES pclk cycles without a toggle set no_clock, and a lock
// flag not seen within LOCK_TIMEOUT_CYCLES of enable rising sets timeout. Both
// flags hold until cleared, and a clear loses against a new setting.
module wurtap_clock_monitor #(
  // A toggle comes every 16 pclk cycles with pclk at four times clk
  parameter int NO_CLOCK_CYCLES     = 32,
  // 8 us at 100 MHz
  parameter int LOCK_TIMEOUT_CYCLES = 800
) (
  input  logic pclk,
  input  logic rst_n,
  input  logic heartbeat,
  input  logic enable,
  input  logic locked,
  input  logic clear_no_clock,
  input  logic clear_timeout,
  output logic no_clock,
  output logic timeout
);

  localparam int QUIET_BITS = $clog2(NO_CLOCK_CYCLES + 1);
  localparam int WAIT_BITS  = $clog2(LOCK_TIMEOUT_CYCLES + 1);

  // Heartbeat edges
  logic heartbeat_sync, heartbeat_previous, toggle_seen;

  wurtap_sync_bit u_heartbeat_sync (
    .clk    (pclk),
    .rst_n  (rst_n),
    .data   (heartbeat),
    .synced (heartbeat_sync)
  );

  assign toggle_seen = (heartbeat_sync != heartbeat_previous);

  // Missing clock
  logic [QUIET_BITS-1:0] quiet_count;
  logic                  clock_missing;

  assign clock_missing = (quiet_count == QUIET_BITS'(NO_CLOCK_CYCLES));

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      heartbeat_previous <= 1'b0;
      quiet_count        <= '0;
    end else begin
      heartbeat_previous <= heartbeat_sync;
      if (!enable || toggle_seen) quiet_count <= '0;
      else if (!clock_missing)    quiet_count <= quiet_count + 1'b1;
    end
  end

  // Lock timeout, armed by each rising enable
  logic                 enable_previous, armed, expired;
  logic [WAIT_BITS-1:0] wait_count;

  assign expired = armed && !locked && (wait_count == WAIT_BITS'(LOCK_TIMEOUT_CYCLES - 1));

  // The flags and the wait counter stand still while the heartbeat comes,
  // enable holds and no wait is armed, so they share a clock gate. Each next
  // value equals the present one while it is shut.
  logic flags_change, counting, flags_clk;

  assign flags_change = (enable != enable_previous) || armed || clock_missing || no_clock || timeout;
  assign counting     = enable && (!enable_previous || armed);

  wurtap_clock_gate u_flags_gate (.clk(pclk), .enable(flags_change), .gated_clk(flags_clk));

  always_ff @(posedge flags_clk or negedge rst_n) begin
    if (!rst_n) begin
      no_clock        <= 1'b0;
      enable_previous <= 1'b0;
      armed           <= 1'b0;
      wait_count      <= '0;
      timeout         <= 1'b0;
    end else begin
      no_clock        <= clock_missing || (no_clock && !clear_no_clock);
      enable_previous <= enable;
      if (!enable)                armed <= 1'b0;
      else if (!enable_previous)  armed <= 1'b1;
      else if (locked || expired) armed <= 1'b0;
      if (counting) wait_count <= enable_previous ? wait_count + 1'b1 : '0;
      timeout <= expired || (timeout && !clear_timeout);
    end
  end

endmodule
