// Loop sequencer with the coarse search and the bang-bang filter.
//
// After enable the loop waits 16 clocks at n = 0, then steps the coarse code
// up from c = 0 every four clocks and stops at the first step judged low
// after one judged high, where the master delay crosses one period. It steps
// back one coarse code and tracks by one fine code every four clocks, each
// step or update judged by the majority of three samples after the first one
// is dropped. Override and characterization take the code bus, and leaving
// either restarts the search from n = 0.
module wurtap_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       freeze,
  input  logic       restart,
  input  logic       characterize,
  input  logic       char_slave,
  input  logic [3:0] range_low,
  input  logic [3:0] range_high,
  input  logic       override_enable,
  input  logic [7:0] override_code,
  input  logic       early,
  input  logic       bus_busy,
  input  logic [7:0] sweep_target,
  output logic [7:0] master_target,  // next value of the code register
  output logic [7:0] slave_target,
  output logic [7:0] code,
  output logic       line_enable,
  output logic       detector_select_slave,
  output logic       sweep_active,
  output logic       locked,
  output logic       lost,
  output logic       range_error,
  output logic [2:0] state
);

  localparam logic [2:0] STATE_IDLE         = 3'd0;
  localparam logic [2:0] STATE_SETTLE       = 3'd1;
  localparam logic [2:0] STATE_SEARCH       = 3'd2;
  localparam logic [2:0] STATE_TRACK        = 3'd3;
  localparam logic [2:0] STATE_RANGE_ERROR  = 3'd4;
  localparam logic [2:0] STATE_OVERRIDE     = 3'd5;
  localparam logic [2:0] STATE_CHARACTERIZE = 3'd6;

  logic [2:0] state_next;
  logic [7:0] code_next;
  logic       locked_next, lost_next, range_error_next;
  logic       restart_previous;
  logic       slave_mode, slave_mode_next;
  logic [3:0] settle_count, settle_count_next;

  // Sample phase and majority
  logic [1:0] phase, phase_next;
  logic [1:0] high_count, high_count_next;
  logic       majority_high;

  assign majority_high = (high_count == 2'd2) || (high_count == 2'd1 && early);

  // Coarse search
  logic       step_high, step_high_next;
  logic [3:0] coarse;

  assign coarse = code[7:4];

  // Lock after two reversals within four updates, loss after six updates one way
  logic       last_up, direction_valid;
  logic [1:0] reversal_history;
  logic [2:0] run_length, run_next;
  logic       reversal;
  logic [1:0] reversal_count;
  logic       track_start, track_update;

  assign reversal       = direction_valid && (majority_high != last_up);
  assign reversal_count = {1'b0, reversal} + {1'b0, reversal_history[0]} + {1'b0, reversal_history[1]};
  assign run_next       = (direction_valid && !reversal) ? ((run_length == 3'd7) ? 3'd7 : run_length + 3'd1)
                                                         : 3'd1;

  // Tracking window, from one coarse code below the lowest stop to the top of
  // the highest. An update that would leave it counts as a loss of lock.
  logic [7:0] window_low, window_high;

  assign window_low  = (range_low == 4'd0) ? 8'd0 : {range_low - 4'd1, 4'd0};
  assign window_high = {range_high, 4'hF};

  // Restart acts on its rising edge, so a bit left set does nothing more.
  // Freeze blocks it.
  logic restart_edge;

  assign restart_edge = restart && !restart_previous;

  always_comb begin
    state_next        = state;
    code_next         = code;
    locked_next       = locked;
    lost_next         = lost;
    range_error_next  = range_error;
    slave_mode_next   = slave_mode;
    settle_count_next = settle_count;
    phase_next        = phase;
    high_count_next   = high_count;
    step_high_next    = step_high;
    track_start       = 1'b0;
    track_update      = 1'b0;

    if (!enable) begin
      state_next       = STATE_IDLE;
      code_next        = 8'd0;
      locked_next      = 1'b0;
      lost_next        = 1'b0;
      range_error_next = 1'b0;

    end else if (override_enable) begin
      state_next = STATE_OVERRIDE;
      code_next  = override_code;

    end else if (characterize) begin
      state_next = STATE_CHARACTERIZE;
      if (state != STATE_CHARACTERIZE) begin
        slave_mode_next = char_slave;
      end else if (!slave_mode) begin
        code_next = sweep_target;
      end

    end else if (state == STATE_IDLE || state == STATE_OVERRIDE || state == STATE_CHARACTERIZE
                 || (restart_edge && !freeze)) begin
      state_next        = STATE_SETTLE;
      code_next         = 8'd0;
      locked_next       = 1'b0;
      settle_count_next = 4'd0;
      if (restart_edge) begin
        lost_next        = 1'b0;
        range_error_next = 1'b0;
      end

    end else begin
      case (state)

        // Bus back at n = 0, then 16 quiet clocks
        STATE_SETTLE: begin
          code_next = 8'd0;
          if (bus_busy) begin
            settle_count_next = 4'd0;
          end else if (settle_count == 4'd15) begin
            state_next      = STATE_SEARCH;
            phase_next      = 2'd0;
            high_count_next = 2'd0;
            step_high_next  = 1'b0;
          end else begin
            settle_count_next = settle_count + 4'd1;
          end
        end

        // Search steps and tracking updates
        STATE_SEARCH, STATE_TRACK: begin
          if (freeze) begin
            phase_next      = 2'd0;
            high_count_next = 2'd0;
          end else if (phase == 2'd0) begin
            phase_next = 2'd1;
          end else if (phase == 2'd1) begin
            phase_next      = 2'd2;
            high_count_next = {1'b0, early};
          end else if (phase == 2'd2) begin
            phase_next      = 2'd3;
            high_count_next = high_count + {1'b0, early};
          end else begin
            phase_next      = 2'd0;
            high_count_next = 2'd0;

            // Coarse search
            if (state == STATE_SEARCH) begin
              step_high_next = majority_high;
              if (!majority_high && step_high) begin
                if (coarse >= range_low && coarse <= range_high) begin
                  state_next  = STATE_TRACK;
                  code_next   = code - 8'd16;
                  track_start = 1'b1;
                end else begin
                  state_next       = STATE_RANGE_ERROR;
                  code_next        = 8'd0;
                  range_error_next = 1'b1;
                end
              end else if (coarse >= range_high) begin
                state_next       = STATE_RANGE_ERROR;
                code_next        = 8'd0;
                range_error_next = 1'b1;
              end else begin
                code_next = code + 8'd16;
              end

            // Fine tracking, one code per update
            end else begin
              if (majority_high ? (code >= window_high) : (code <= window_low)) begin
                state_next        = STATE_SETTLE;
                code_next         = 8'd0;
                locked_next       = 1'b0;
                lost_next         = 1'b1;
                settle_count_next = 4'd0;
              end else begin
                code_next    = majority_high ? code + 8'd1 : code - 8'd1;
                track_update = 1'b1;
                if (reversal_count >= 2'd2) begin
                  locked_next = 1'b1;
                end
                if (locked && run_next >= 3'd6) begin
                  state_next        = STATE_SETTLE;
                  code_next         = 8'd0;
                  locked_next       = 1'b0;
                  lost_next         = 1'b1;
                  settle_count_next = 4'd0;
                end
              end
            end
          end
        end

        // Parked at a safe code until restart or enable low
        STATE_RANGE_ERROR: begin
          code_next = 8'd0;
        end

        default: ;
      endcase
    end
  end

  assign master_target = code_next;
  assign slave_target  = (state == STATE_CHARACTERIZE && state_next == STATE_CHARACTERIZE)
                         ? sweep_target : code_next;
  assign sweep_active  = (state == STATE_CHARACTERIZE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state                 <= STATE_IDLE;
      code                  <= 8'd0;
      line_enable           <= 1'b0;
      detector_select_slave <= 1'b0;
      locked                <= 1'b0;
      lost                  <= 1'b0;
      range_error           <= 1'b0;
      restart_previous      <= 1'b0;
      slave_mode            <= 1'b0;
      settle_count          <= 4'd0;
      phase                 <= 2'd0;
      high_count            <= 2'd0;
      step_high             <= 1'b0;
      last_up               <= 1'b0;
      direction_valid       <= 1'b0;
      reversal_history      <= 2'b00;
      run_length            <= 3'd0;
    end else begin
      state                 <= state_next;
      code                  <= code_next;
      line_enable           <= (state_next != STATE_IDLE);
      detector_select_slave <= (state_next == STATE_CHARACTERIZE) && slave_mode_next;
      locked                <= locked_next;
      lost                  <= lost_next;
      range_error           <= range_error_next;
      restart_previous      <= restart;
      slave_mode            <= slave_mode_next;
      settle_count          <= settle_count_next;
      phase                 <= phase_next;
      high_count            <= high_count_next;
      step_high             <= step_high_next;

      if (track_start) begin
        direction_valid  <= 1'b0;
        reversal_history <= 2'b00;
        run_length       <= 3'd0;
      end else if (track_update) begin
        last_up          <= majority_high;
        direction_valid  <= 1'b1;
        reversal_history <= {reversal_history[0], reversal};
        run_length       <= run_next;
      end
    end
  end

endmodule
