module mismatch;
  localparam logic [7:0] CTRL_ADDR = 8'h00;
  localparam int CTRL_ENABLE_BIT = 1;
  localparam logic [7:0] RANGE_ADDR = 8'h04;
  localparam int RANGE_HIGH_SHIFT = 8;
  localparam int CHAR_RESULT_DONE_BIT = 31;
  localparam int STATE_CHARACTERIZE = 6;
  localparam int STATUS_BUSY_BIT = 5;
  localparam logic [7:0] SCRATCH_ADDR = 8'h1C;
  localparam int STATE_LOCKED = 7;
  localparam logic [3:0] RANGE_LOW_RESET = 4'd0;
  localparam int CTRL_BITS = 5;
endmodule
