// Reset synchroniser for the loop clock domain
module wurtap_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic release_stage;

  // Assert at once, release two clk edges later
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_stage <= 1'b0;
      rst_sync_n    <= 1'b0;
    end else begin
      release_stage <= 1'b1;
      rst_sync_n    <= release_stage;
    end
  end

endmodule
