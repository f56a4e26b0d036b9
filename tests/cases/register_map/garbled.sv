module garbled;
  localparam logic [7:0] CTRL_ADDR = 8'h00;
  localparam logic [7:0] RANGE_ADDR = CTRL_ADDR + 8'd4;
endmodule
