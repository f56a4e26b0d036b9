// Level synchroniser, two flops unless told otherwise
module wurtap_sync_bit #(
  parameter int   STAGES      = 2,
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic data,
  output logic synced
);

  logic [STAGES-1:0] stages;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) stages <= {STAGES{RESET_VALUE}};
    else        stages <= {stages[STAGES-2:0], data};
  end

  assign synced = stages[STAGES-1];

endmodule
