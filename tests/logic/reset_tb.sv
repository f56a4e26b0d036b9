`timescale 1ps/1ps
// Reset test of wurtap_logic, the preset wrapper and wurtap_top: no output may be unknown after reset release
module reset_tb;

  logic        clk = 1'b0, rst_n = 1'b0, early = 1'b0;
  logic        enable = 1'b1, freeze = 1'b0, restart = 1'b0, characterize = 1'b0;
  logic [3:0]  range_low = 4'd0, range_high = 4'd15;
  logic        override_enable = 1'b0;
  logic [7:0]  override_code = 8'd0;
  logic [7:0]  char_first = 8'd0, char_last = 8'd255, char_samples = 8'd15;
  logic        char_slave = 1'b0;

  logic        line_enable, detector_select_slave, locked, lost, range_error, char_done;
  logic [8:0]  sel_a, sel_b, slave_sel_a, slave_sel_b;
  logic [15:0] blend, slave_blend;
  logic [7:0]  code, char_lock_code, char_width, char_transitions;
  logic [2:0]  state;

  wurtap_logic dut (.*);

  logic        preset_line_enable, preset_detector_select_slave, preset_locked, preset_lost;
  logic        preset_range_error, preset_char_done;
  logic [8:0]  preset_sel_a, preset_sel_b, preset_slave_sel_a, preset_slave_sel_b;
  logic [15:0] preset_blend, preset_slave_blend;
  logic [7:0]  preset_code, preset_char_lock_code, preset_char_width, preset_char_transitions;
  logic [2:0]  preset_state;

  wurtap_preset #(.PRESET_CODE(100)) preset_dut (
    .clk, .rst_n, .early, .enable, .freeze, .restart, .characterize, .range_low, .range_high,
    .override_enable, .override_code, .char_first, .char_last, .char_samples, .char_slave,
    .line_enable           (preset_line_enable),
    .sel_a                 (preset_sel_a),
    .sel_b                 (preset_sel_b),
    .blend                 (preset_blend),
    .slave_sel_a           (preset_slave_sel_a),
    .slave_sel_b           (preset_slave_sel_b),
    .slave_blend           (preset_slave_blend),
    .detector_select_slave (preset_detector_select_slave),
    .code                  (preset_code),
    .locked                (preset_locked),
    .lost                  (preset_lost),
    .range_error           (preset_range_error),
    .state                 (preset_state),
    .char_done             (preset_char_done),
    .char_lock_code        (preset_char_lock_code),
    .char_width            (preset_char_width),
    .char_transitions      (preset_char_transitions)
  );

  // wurtap_top on the same clock and reset, with its own APB clock and reset
  logic        pclk = 1'b0, presetn = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        top_line_enable, top_detector_select_slave;
  logic [8:0]  top_sel_a, top_sel_b, top_slave_sel_a, top_slave_sel_b;
  logic [15:0] top_blend, top_slave_blend;

  wurtap_top top_dut (
    .clk, .rst_n, .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .early,
    .line_enable           (top_line_enable),
    .sel_a                 (top_sel_a),
    .sel_b                 (top_sel_b),
    .blend                 (top_blend),
    .slave_sel_a           (top_slave_sel_a),
    .slave_sel_b           (top_slave_sel_b),
    .slave_blend           (top_slave_blend),
    .detector_select_slave (top_detector_select_slave)
  );

  // 100 MHz logic clock, early toggling at the strobe rate, 100 MHz pclk a third of a period later
  always #5000 clk = ~clk;
  always #2500 early = ~early;
  initial #1667 forever #5000 pclk = ~pclk;

  // Every output port, in port order, of the logic, of the preset wrapper and of wurtap_top
  localparam int PORTS = 17;
  localparam int TOP_PORTS = 11;
  localparam int OUTPUTS = 2 * PORTS + TOP_PORTS;
  string port_names [PORTS] = '{
    "line_enable", "sel_a", "sel_b", "blend", "slave_sel_a", "slave_sel_b", "slave_blend",
    "detector_select_slave", "code", "locked", "lost", "range_error", "state", "char_done",
    "char_lock_code", "char_width", "char_transitions"};
  string top_port_names [TOP_PORTS] = '{
    "prdata", "pready", "pslverr", "line_enable", "sel_a", "sel_b", "blend", "slave_sel_a", "slave_sel_b",
    "slave_blend", "detector_select_slave"};
  bit unknown [OUTPUTS];

  function automatic bit has_unknown(input logic [31:0] value);
    return (^value === 1'bx);
  endfunction

  function automatic string output_name(input int i);
    if (i < PORTS) return port_names[i];
    if (i < 2 * PORTS) return {"preset_dut.", port_names[i - PORTS]};
    return {"top_dut.", top_port_names[i - 2 * PORTS]};
  endfunction

  task automatic check_outputs(input string when);
    logic [31:0] values [OUTPUTS];
    values = '{
      16'(line_enable), 16'(sel_a), 16'(sel_b), blend, 16'(slave_sel_a), 16'(slave_sel_b),
      slave_blend, 16'(detector_select_slave), 16'(code), 16'(locked), 16'(lost),
      16'(range_error), 16'(state), 16'(char_done), 16'(char_lock_code), 16'(char_width),
      16'(char_transitions),
      16'(preset_line_enable), 16'(preset_sel_a), 16'(preset_sel_b), preset_blend, 16'(preset_slave_sel_a),
      16'(preset_slave_sel_b), preset_slave_blend, 16'(preset_detector_select_slave), 16'(preset_code),
      16'(preset_locked), 16'(preset_lost), 16'(preset_range_error), 16'(preset_state), 16'(preset_char_done),
      16'(preset_char_lock_code), 16'(preset_char_width), 16'(preset_char_transitions),
      prdata, 32'(pready), 32'(pslverr), 32'(top_line_enable), 32'(top_sel_a), 32'(top_sel_b), 32'(top_blend),
      32'(top_slave_sel_a), 32'(top_slave_sel_b), 32'(top_slave_blend), 32'(top_detector_select_slave)};
    for (int i = 0; i < OUTPUTS; i++) begin
      if (has_unknown(values[i])) begin
        if (!unknown[i]) $display("unknown output %s %s", output_name(i), when);
        unknown[i] = 1;
      end
    end
  endtask

  // One APB transfer, setup then access
  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data);
    @(posedge pclk);
    psel    <= 1'b1;
    penable <= 1'b0;
    pwrite  <= write;
    paddr   <= address;
    pwdata  <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  initial begin
    int count;
    repeat (4) @(posedge clk);
    check_outputs("during reset");
    @(negedge clk);
    rst_n = 1'b1;
    presetn = 1'b1;
    @(posedge clk);
    #1;
    check_outputs("after reset release");

    // enable wurtap_top through its registers and read STATUS and CODE
    repeat (3) @(posedge pclk);
    apb(1'b1, 8'h00, 32'h1);
    apb(1'b0, 8'h0C, 32'h0);
    #1;
    check_outputs("after a STATUS read");
    repeat (20) @(posedge clk);
    apb(1'b0, 8'h10, 32'h0);
    #1;
    check_outputs("after 20 cycles and a CODE read");
    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
