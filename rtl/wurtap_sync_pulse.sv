// Pulse crossing by an acknowledged toggle.
//
// A source pulse toggles a level that the destination synchronises and turns
// back into one destination clock of output. A pulse that comes while the last
// toggle is still unacknowledged waits for it, so two pulses never merge into
// one toggle pair that the destination could miss.
module wurtap_sync_pulse (
  input  logic source_clk,
  input  logic source_rst_n,
  input  logic source_pulse,
  output logic source_busy,

  input  logic destination_clk,
  input  logic destination_rst_n,
  output logic destination_pulse
);

  logic toggle, toggle_seen;

  // Source
  logic pending, idle;
  logic acknowledge_meta, acknowledge_sync;

  assign idle        = (acknowledge_sync == toggle);
  assign source_busy = pending || !idle;

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      toggle           <= 1'b0;
      pending          <= 1'b0;
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
    end else begin
      acknowledge_meta <= toggle_seen;
      acknowledge_sync <= acknowledge_meta;
      if (pending && idle) begin
        toggle  <= !toggle;
        pending <= source_pulse;
      end else begin
        pending <= pending || source_pulse;
      end
    end
  end

  // Destination
  logic toggle_meta, toggle_sync;

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      toggle_meta <= 1'b0;
      toggle_sync <= 1'b0;
      toggle_seen <= 1'b0;
    end else begin
      toggle_meta <= toggle;
      toggle_sync <= toggle_meta;
      toggle_seen <= toggle_sync;
    end
  end

  assign destination_pulse = (toggle_sync != toggle_seen);

endmodule
