// Small register block for the parser tests
module registers_example (
  input  logic clk
);
  localparam logic [7:0] CTRL_ADDR = 8'h00;
  localparam int CTRL_ENABLE_BIT = 0;
  localparam logic [7:0] RANGE_ADDR = 8'd4,
                         STATUS_ADDR = 'h0C;  // two in one declaration
  localparam int unsigned RANGE_HIGH_SHIFT = 32'sd8;
  /* a block comment with localparam int STATE_IDLE = 9; inside */
  localparam int CHAR_RESULT_DONE_BIT = 31;
  localparam logic [2:0] STATE_CHARACTERIZE = 3'b1_10;
  localparam int WORD_BITS = 32;
  parameter int DEPTH = 2;
endmodule
