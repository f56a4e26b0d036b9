// Workload for the power figure, in which the routed netlist locks from reset and then tracks
`timescale 1ns / 1ps
module activity_tb;

  // Lock code of the stand-in detector, and the tracking cycles that are dumped
  localparam int LOCK_CODE = 100;
  localparam int HALF_WINDOW = 48;
  localparam int LOCK_CYCLES = 600;
  localparam int TRACK_CYCLES = 1000;

  logic        clk = 1'b0, pclk = 1'b0;
  logic        rst_n = 1'b0, presetn = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        early = 1'b0;
  logic        line_enable, detector_select_slave;
  logic [8:0]  sel_a, sel_b, slave_sel_a, slave_sel_b;
  logic [15:0] blend, slave_blend;

  wurtap_top dut (.*);

  // pclk runs at the same rate with its own phase
  always #5.0 clk = !clk;
  initial begin
    #3.3;
    forever #5.0 pclk = !pclk;
  end

  // Master code as the segments see it: the two line positions give the coarse code and the blend
  // the fine code, counted from line A on even coarse codes and from line B on odd ones.
  function automatic int bus_code(logic [8:0] line_a, logic [8:0] line_b, logic [15:0] weights);
    int coarse = 0, slices = 0;
    for (int k = 0; k < 9; k++) coarse += !line_a[k] + !line_b[k];
    for (int k = 0; k < 16; k++) slices += weights[k];
    return 16 * coarse + (coarse % 2 ? 16 - slices : slices);
  endfunction

  // Stand-in detector: early is high while the master delay lies in the window below one period,
  // and changes just before clk rises
  always @(negedge clk) begin
    int code;
    code = bus_code(sel_a, sel_b, blend);
    #4.9 early = line_enable && code >= LOCK_CODE - HALF_WINDOW && code < LOCK_CODE;
  end

  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                     output logic [31:0] read_data);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= write; paddr <= address; pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    do @(posedge pclk); while (!pready);
    read_data = prdata;
    if (pslverr) $fatal(1, "pslverr at %h", address);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  logic [31:0] status;

  initial begin
    repeat (4) @(posedge pclk);
    rst_n = 1'b1;
    presetn = 1'b1;
    repeat (8) @(posedge pclk);
    apb(1'b1, 8'h00, 32'h1, status);

    repeat (LOCK_CYCLES) @(posedge clk);
    apb(1'b0, 8'h0C, '0, status);
    if (!status[0]) $fatal(1, "no lock after %0d cycles, status %h", LOCK_CYCLES, status);

    // The netlist's nets and every cell's pins, which the power report matches by name
    $dumpfile("activity.vcd");
    $dumpvars(2, dut);
    repeat (TRACK_CYCLES) @(posedge clk);
    apb(1'b0, 8'h0C, '0, status);
    if (!status[0]) $fatal(1, "lock lost while tracking, status %h", status);
    $display("tracked %0d cycles in lock at code %0d", TRACK_CYCLES, bus_code(sel_a, sel_b, blend));
    $finish;
  end

endmodule
