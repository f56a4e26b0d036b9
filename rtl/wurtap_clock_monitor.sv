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
      no_clock           <= 1'b0;
    end else begin
      heartbeat_previous <= heartbeat_sync;
      if (!enable || toggle_seen) quiet_count <= '0;
      else if (!clock_missing)    quiet_count <= quiet_count + 1'b1;
      no_clock <= clock_missing || (no_clock && !clear_no_clock);
    end
  end

  // Lock timeout, armed by each rising enable
  logic                 enable_previous, armed, expired;
  logic [WAIT_BITS-1:0] wait_count;

  assign expired = armed && !locked && (wait_count == WAIT_BITS'(LOCK_TIMEOUT_CYCLES - 1));

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      enable_previous <= 1'b0;
      armed           <= 1'b0;
      wait_count      <= '0;
      timeout         <= 1'b0;
    end else begin
      enable_previous <= enable;
      if (!enable) begin
        armed <= 1'b0;
      end else if (!enable_previous) begin
        armed      <= 1'b1;
        wait_count <= '0;
      end else if (armed) begin
        if (locked || expired) armed <= 1'b0;
        wait_count <= wait_count + 1'b1;
      end
      timeout <= expired || (timeout && !clear_timeout);
    end
  end

endmodule
