// Request and acknowledge crossing of one word.
//
// The source copies its word into a held register and toggles request. The
// destination loads the held word two flops after it sees the toggle and sends
// the toggle back as acknowledge, and the source starts the next transfer as
// soon as that returns. The destination therefore follows the source within one
// round trip and picks the word up again after a reset of either side. busy is
// high from a write until a transfer that started after it has been acknowledged.
module wurtap_handshake #(
  parameter int               WIDTH       = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0,
  // Low bits of the held word with a clock gate of their own, 0 for one gate
  parameter int               SPLIT       = 0
) (
  input  logic             source_clk,
  input  logic             source_rst_n,
  input  logic [WIDTH-1:0] source_word,
  input  logic             source_write,
  output logic             source_busy,

  input  logic             destination_clk,
  input  logic             destination_rst_n,
  output logic [WIDTH-1:0] destination_word,
  output logic             destination_valid
);

  logic [WIDTH-1:0] held_word;
  logic             request, acknowledge;

  // Source
  logic acknowledge_meta, acknowledge_sync;
  logic written, carried, launch;

  assign launch      = (acknowledge_sync == request);
  assign source_busy = written || carried;

  // The words load once a round trip, so their flops sit behind clock gates.
  // The held word is mostly relaunched unchanged, so its gate opens only for
  // a launch that brings a new value.
  logic [WIDTH-1:SPLIT] held_high;
  logic                 high_changes, held_clk;

  assign high_changes = launch && (source_word[WIDTH-1:SPLIT] != held_high);

  wurtap_clock_gate u_held_gate (.clk(source_clk), .enable(high_changes), .gated_clk(held_clk));

  always_ff @(posedge held_clk or negedge source_rst_n) begin
    if (!source_rst_n) held_high <= RESET_VALUE[WIDTH-1:SPLIT];
    else if (launch)   held_high <= source_word[WIDTH-1:SPLIT];
  end

  if (SPLIT > 0) begin : g_held_low
    logic [SPLIT-1:0] held_low;
    logic             low_changes, held_low_clk;

    assign low_changes = launch && (source_word[SPLIT-1:0] != held_low);

    wurtap_clock_gate u_held_low_gate (.clk(source_clk), .enable(low_changes), .gated_clk(held_low_clk));

    always_ff @(posedge held_low_clk or negedge source_rst_n) begin
      if (!source_rst_n) held_low <= RESET_VALUE[SPLIT-1:0];
      else if (launch)   held_low <= source_word[SPLIT-1:0];
    end

    assign held_word = {held_high, held_low};
  end else begin : g_held_whole
    assign held_word = held_high;
  end

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      request          <= 1'b0;
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
      written          <= 1'b0;
      carried          <= 1'b0;
    end else begin
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;

      // A write on a launch edge is not in this transfer, so it stays marked
      written <= source_write || (written && !launch);
      if (launch) begin
        request <= !request;
        carried <= written;
      end
    end
  end

  // Destination. held_word is steady whenever request_sync differs from
  // acknowledge, so the load needs no synchroniser of its own.
  logic request_meta, request_sync, load, destination_word_clk;

  assign load = (request_sync != acknowledge);

  wurtap_clock_gate u_destination_gate (.clk(destination_clk), .enable(load),
                                        .gated_clk(destination_word_clk));

  always_ff @(posedge destination_word_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) destination_word <= RESET_VALUE;
    else if (load)          destination_word <= held_word;
  end

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      request_meta      <= 1'b0;
      request_sync      <= 1'b0;
      acknowledge       <= 1'b0;
      destination_valid <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      acknowledge  <= request_sync;
      if (load) destination_valid <= 1'b1;
    end
  end

endmodule
