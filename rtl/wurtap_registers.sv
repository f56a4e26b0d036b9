// APB register block of the DLL in the pclk domain.
//
// Writes land in the control registers at the access phase and read data is
// registered at the setup phase, so the slave never waits. The control values
// leave through the crossings in wurtap_top, and the status comes back already
// synchronised. An address outside the map answers pslverr.
module wurtap_registers (
  input  logic        pclk,
  input  logic        rst_n,

  // APB
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // Control
  output logic        enable,
  output logic        freeze,
  output logic        restart,
  output logic        characterize,
  output logic        char_slave,
  output logic [3:0]  range_low,
  output logic [3:0]  range_high,
  output logic        range_write,
  output logic        override_enable,
  output logic [7:0]  override_code,
  output logic        override_write,
  output logic [7:0]  char_first,
  output logic [7:0]  char_last,
  output logic [7:0]  char_samples,
  output logic        char_config_write,
  output logic        clear_no_clock,
  output logic        clear_timeout,

  // Status
  input  logic        locked,
  input  logic        lost,
  input  logic        range_error,
  input  logic        no_clock,
  input  logic        timeout,
  input  logic        busy,
  input  logic [2:0]  state,
  input  logic [7:0]  code,
  input  logic        char_done,
  input  logic [7:0]  char_lock_code,
  input  logic [7:0]  char_width,
  input  logic [7:0]  char_transitions
);

  // Register map, named as in the C header
  localparam logic [7:0] CTRL_ADDR                 = 8'h00;
  localparam int         CTRL_ENABLE_BIT           = 0;
  localparam int         CTRL_FREEZE_BIT           = 1;
  localparam int         CTRL_RESTART_BIT          = 2;
  localparam int         CTRL_CHARACTERIZE_BIT     = 3;
  localparam int         CTRL_CHAR_SLAVE_BIT       = 4;

  localparam logic [7:0] RANGE_ADDR                = 8'h04;
  localparam int         RANGE_LOW_SHIFT           = 0;
  localparam int         RANGE_LOW_WIDTH           = 4;
  localparam int         RANGE_HIGH_SHIFT          = 8;
  localparam int         RANGE_HIGH_WIDTH          = 4;

  localparam logic [7:0] OVERRIDE_ADDR             = 8'h08;
  localparam int         OVERRIDE_CODE_SHIFT       = 0;
  localparam int         OVERRIDE_CODE_WIDTH       = 8;
  localparam int         OVERRIDE_ENABLE_BIT       = 8;

  localparam logic [7:0] STATUS_ADDR               = 8'h0C;
  localparam int         STATUS_LOCKED_BIT         = 0;
  localparam int         STATUS_LOST_BIT           = 1;
  localparam int         STATUS_RANGE_ERROR_BIT    = 2;
  localparam int         STATUS_NO_CLOCK_BIT       = 3;
  localparam int         STATUS_TIMEOUT_BIT        = 4;
  localparam int         STATUS_BUSY_BIT           = 5;
  localparam int         STATUS_STATE_SHIFT        = 8;
  localparam int         STATUS_STATE_WIDTH        = 3;

  localparam logic [7:0] CODE_ADDR                 = 8'h10;
  localparam int         CODE_CODE_SHIFT           = 0;
  localparam int         CODE_CODE_WIDTH           = 8;

  localparam logic [7:0] CHAR_CONFIG_ADDR          = 8'h14;
  localparam int         CHAR_CONFIG_FIRST_SHIFT   = 0;
  localparam int         CHAR_CONFIG_FIRST_WIDTH   = 8;
  localparam int         CHAR_CONFIG_LAST_SHIFT    = 8;
  localparam int         CHAR_CONFIG_LAST_WIDTH    = 8;
  localparam int         CHAR_CONFIG_SAMPLES_SHIFT = 16;
  localparam int         CHAR_CONFIG_SAMPLES_WIDTH = 8;

  localparam logic [7:0] CHAR_RESULT_ADDR                = 8'h18;
  localparam int         CHAR_RESULT_LOCK_CODE_SHIFT     = 0;
  localparam int         CHAR_RESULT_LOCK_CODE_WIDTH     = 8;
  localparam int         CHAR_RESULT_WIDTH_SHIFT         = 8;
  localparam int         CHAR_RESULT_WIDTH_WIDTH         = 8;
  localparam int         CHAR_RESULT_TRANSITIONS_SHIFT   = 16;
  localparam int         CHAR_RESULT_TRANSITIONS_WIDTH   = 8;
  localparam int         CHAR_RESULT_DONE_BIT            = 31;

  // Sequencer states as STATUS.STATE shows them, those of wurtap_loop
  localparam int         STATE_IDLE                = 0;
  localparam int         STATE_SETTLE              = 1;
  localparam int         STATE_SEARCH              = 2;
  localparam int         STATE_TRACK               = 3;
  localparam int         STATE_RANGE_ERROR         = 4;
  localparam int         STATE_OVERRIDE            = 5;
  localparam int         STATE_CHARACTERIZE        = 6;

  // Reset values
  localparam logic [3:0] RANGE_LOW_RESET    = 4'd0;
  localparam logic [3:0] RANGE_HIGH_RESET   = 4'd15;
  localparam logic [7:0] CHAR_FIRST_RESET   = 8'd0;
  localparam logic [7:0] CHAR_LAST_RESET    = 8'd255;
  localparam logic [7:0] CHAR_SAMPLES_RESET = 8'd15;

  // Decode
  logic mapped, write, setup_read;

  always_comb begin
    case (paddr)
      CTRL_ADDR, RANGE_ADDR, OVERRIDE_ADDR, STATUS_ADDR,
      CODE_ADDR, CHAR_CONFIG_ADDR, CHAR_RESULT_ADDR: mapped = 1'b1;
      default:                                       mapped = 1'b0;
    endcase
  end

  assign write      = psel && penable && pwrite && mapped;
  assign setup_read = psel && !penable && !pwrite;
  assign pready     = 1'b1;
  assign pslverr    = psel && penable && !mapped;

  assign range_write       = write && (paddr == RANGE_ADDR);
  assign override_write    = write && (paddr == OVERRIDE_ADDR);
  assign char_config_write = write && (paddr == CHAR_CONFIG_ADDR);

  // One-shot writes
  assign restart        = write && (paddr == CTRL_ADDR) && pwdata[CTRL_RESTART_BIT];
  assign clear_no_clock = write && (paddr == STATUS_ADDR) && pwdata[STATUS_NO_CLOCK_BIT];
  assign clear_timeout  = write && (paddr == STATUS_ADDR) && pwdata[STATUS_TIMEOUT_BIT];

  // Control registers, behind a clock gate since they load only on writes
  logic write_clk, read_clk;

  wurtap_clock_gate u_write_gate (.clk(pclk), .enable(write), .gated_clk(write_clk));

  always_ff @(posedge write_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      freeze          <= 1'b0;
      characterize    <= 1'b0;
      char_slave      <= 1'b0;
      range_low       <= RANGE_LOW_RESET;
      range_high      <= RANGE_HIGH_RESET;
      override_enable <= 1'b0;
      override_code   <= 8'd0;
      char_first      <= CHAR_FIRST_RESET;
      char_last       <= CHAR_LAST_RESET;
      char_samples    <= CHAR_SAMPLES_RESET;
    end else if (write) begin
      case (paddr)
        CTRL_ADDR: begin
          enable       <= pwdata[CTRL_ENABLE_BIT];
          freeze       <= pwdata[CTRL_FREEZE_BIT];
          characterize <= pwdata[CTRL_CHARACTERIZE_BIT];
          char_slave   <= pwdata[CTRL_CHAR_SLAVE_BIT];
        end
        RANGE_ADDR: begin
          range_low  <= pwdata[RANGE_LOW_SHIFT +: RANGE_LOW_WIDTH];
          range_high <= pwdata[RANGE_HIGH_SHIFT +: RANGE_HIGH_WIDTH];
        end
        OVERRIDE_ADDR: begin
          override_code   <= pwdata[OVERRIDE_CODE_SHIFT +: OVERRIDE_CODE_WIDTH];
          override_enable <= pwdata[OVERRIDE_ENABLE_BIT];
        end
        CHAR_CONFIG_ADDR: begin
          char_first   <= pwdata[CHAR_CONFIG_FIRST_SHIFT +: CHAR_CONFIG_FIRST_WIDTH];
          char_last    <= pwdata[CHAR_CONFIG_LAST_SHIFT +: CHAR_CONFIG_LAST_WIDTH];
          char_samples <= pwdata[CHAR_CONFIG_SAMPLES_SHIFT +: CHAR_CONFIG_SAMPLES_WIDTH];
        end
        default: ;
      endcase
    end
  end

  // Read data. LOCKED reads 0 while NO_CLOCK is set, since the synchronised
  // lock flag stops where the loop clock stopped.
  logic [31:0] read_word;

  always_comb begin
    read_word = 32'd0;
    case (paddr)
      CTRL_ADDR: begin
        read_word[CTRL_ENABLE_BIT]       = enable;
        read_word[CTRL_FREEZE_BIT]       = freeze;
        read_word[CTRL_CHARACTERIZE_BIT] = characterize;
        read_word[CTRL_CHAR_SLAVE_BIT]   = char_slave;
      end
      RANGE_ADDR: begin
        read_word[RANGE_LOW_SHIFT +: RANGE_LOW_WIDTH]   = range_low;
        read_word[RANGE_HIGH_SHIFT +: RANGE_HIGH_WIDTH] = range_high;
      end
      OVERRIDE_ADDR: begin
        read_word[OVERRIDE_CODE_SHIFT +: OVERRIDE_CODE_WIDTH] = override_code;
        read_word[OVERRIDE_ENABLE_BIT]                        = override_enable;
      end
      STATUS_ADDR: begin
        read_word[STATUS_LOCKED_BIT]                        = locked && !no_clock;
        read_word[STATUS_LOST_BIT]                          = lost;
        read_word[STATUS_RANGE_ERROR_BIT]                   = range_error;
        read_word[STATUS_NO_CLOCK_BIT]                      = no_clock;
        read_word[STATUS_TIMEOUT_BIT]                       = timeout;
        read_word[STATUS_BUSY_BIT]                          = busy;
        read_word[STATUS_STATE_SHIFT +: STATUS_STATE_WIDTH] = state;
      end
      CODE_ADDR: begin
        read_word[CODE_CODE_SHIFT +: CODE_CODE_WIDTH] = code;
      end
      CHAR_CONFIG_ADDR: begin
        read_word[CHAR_CONFIG_FIRST_SHIFT +: CHAR_CONFIG_FIRST_WIDTH]     = char_first;
        read_word[CHAR_CONFIG_LAST_SHIFT +: CHAR_CONFIG_LAST_WIDTH]       = char_last;
        read_word[CHAR_CONFIG_SAMPLES_SHIFT +: CHAR_CONFIG_SAMPLES_WIDTH] = char_samples;
      end
      CHAR_RESULT_ADDR: begin
        read_word[CHAR_RESULT_LOCK_CODE_SHIFT +: CHAR_RESULT_LOCK_CODE_WIDTH]     = char_lock_code;
        read_word[CHAR_RESULT_WIDTH_SHIFT +: CHAR_RESULT_WIDTH_WIDTH]             = char_width;
        read_word[CHAR_RESULT_TRANSITIONS_SHIFT +: CHAR_RESULT_TRANSITIONS_WIDTH] = char_transitions;
        read_word[CHAR_RESULT_DONE_BIT]                                           = char_done;
      end
      default: ;
    endcase
  end

  wurtap_clock_gate u_read_gate (.clk(pclk), .enable(setup_read), .gated_clk(read_clk));

  always_ff @(posedge read_clk or negedge rst_n) begin
    if (!rst_n)          prdata <= 32'd0;
    else if (setup_read) prdata <= read_word;
  end

endmodule
