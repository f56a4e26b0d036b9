// Loop sequencer with the coarse search and the bang-bang filter.
//
// After enable we wait 16 clocks at n = 0, search the coarse codes upward for
// the step where the master delay crosses one period, step back one coarse
// code and track by one fine code every four clocks on the majority of three
// samples, a clock more where the master bus crosses a coarse boundary. Six
// updates one way clear the lock flag and set lost while tracking goes on,
// and only a window end or the restart bit starts a new search, during which
// the slave stays at its last tracked code. Freeze holds the slave at that
// code and blocks restarts while the master tracks on, and lost rises once
// the master is more than three codes from the held code. Entering override
// or characterization clears the lock flag, and leaving either searches again
// from n = 0.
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
  input  logic       master_busy,    // the master decoder still walks to its target
  input  logic       slave_busy,     // the slave decoder still walks to its target
  input  logic [7:0] sweep_target,
  output logic [7:0] master_target,  // next value of the code register
  output logic [7:0] slave_target,   // next value of the slave code
  output logic       targets_may_move,  // low only on clocks at which both targets hold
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
  logic [7:0] tracked_code;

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
  logic       at_window_end;

  assign reversal       = direction_valid && (majority_high != last_up);
  assign reversal_count = {1'b0, reversal} + {1'b0, reversal_history[0]} + {1'b0, reversal_history[1]};
  assign run_next       = (direction_valid && !reversal) ? ((run_length == 3'd7) ? 3'd7 : run_length + 3'd1)
                                                         : 3'd1;

  // Tracking window, from one coarse code below the lowest stop to the top of
  // the highest. An update that would leave it starts a new search, or under
  // freeze leaves the master where it is.
  logic [7:0] window_low, window_high;

  assign window_low    = (range_low == 4'd0) ? 8'd0 : {range_low - 4'd1, 4'd0};
  assign window_high   = {range_high, 4'hF};
  assign at_window_end = majority_high ? (code >= window_high) : (code <= window_low);

  // Master against the slave's held code. Under freeze the lock flag stands
  // for the held slave, so it rises only while the master stays within three
  // codes of that code, and it falls with lost on an update that would take
  // the master further. On release the slave walks to the master's code and
  // the usual rules apply.
  logic signed [8:0] held_offset;
  logic              held_far, held_three_above, held_three_below;
  logic              held_drift;

  assign held_offset = $signed({1'b0, code}) - $signed({1'b0, tracked_code});
  assign held_drift  = freeze && (held_far || (majority_high ? held_three_above : held_three_below));

  // After a search the slave walks one coarse code every two clocks from its
  // held code, which at a lock code near the top of the range takes longer than
  // the reversals that raise the lock flag, so the flag waits for the walk.
  // The flag taken a clock late keeps the decoder off the update's paths.
  logic slave_walking;

  // Tracking under freeze, which only enable, override or characterization can end
  logic frozen_tracking;

  assign frozen_tracking = freeze && state == STATE_TRACK && enable && !override_enable && !characterize;

  // Restart acts on its rising edge, so a bit left set does nothing more.
  // Freeze blocks it, and an edge seen under freeze is dropped.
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
      state_next  = STATE_OVERRIDE;
      code_next   = override_code;
      locked_next = 1'b0;

    end else if (characterize) begin
      state_next  = STATE_CHARACTERIZE;
      locked_next = 1'b0;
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

        // Search steps and tracking updates. Under freeze the search and
        // restarts stand still, and tracking goes on with the slave held.
        STATE_SEARCH, STATE_TRACK: begin
          // early reaches us through a flop, so the sample counted in phase 1
          // comes from an edge launched in the clock after the update. A step
          // down across a coarse boundary spends that clock in (c, 16), which
          // delays like (c + 1, 0), so phase 0 waits while the master bus moves.
          if (phase == 2'd0) begin
            if (!master_busy) phase_next = 2'd1;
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
              if (!freeze) begin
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
              end

            // Window end, search again
            end else if (at_window_end && !freeze) begin
              state_next        = STATE_SETTLE;
              code_next         = 8'd0;
              locked_next       = 1'b0;
              lost_next         = 1'b1;
              settle_count_next = 4'd0;

            // Fine tracking, one code per update
            end else begin
              track_update = 1'b1;
              if (!at_window_end) begin
                code_next = majority_high ? code + 8'd1 : code - 8'd1;
              end
              if (reversal_count >= 2'd2 && !held_drift && !slave_walking) begin
                locked_next = 1'b1;
              end
              if (locked && (run_next >= 3'd6 || held_drift)) begin
                locked_next = 1'b0;
                lost_next   = 1'b1;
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

  // Slave code. While a search runs or freeze holds it, the slave stays at
  // the last tracked code, since reads go on through it, and it joins the
  // master again once tracking resumes unfrozen.
  logic searching, searching_next;

  assign searching      = (state == STATE_SETTLE || state == STATE_SEARCH || state == STATE_RANGE_ERROR);
  assign searching_next = (state_next == STATE_SETTLE || state_next == STATE_SEARCH
                           || state_next == STATE_RANGE_ERROR);

  always_comb begin
    if (state == STATE_CHARACTERIZE && state_next == STATE_CHARACTERIZE) begin
      slave_target = sweep_target;
    end else if (searching_next || (searching && state_next == STATE_CHARACTERIZE) || frozen_tracking) begin
      slave_target = tracked_code;
    end else begin
      slave_target = code_next;
    end
  end

  assign master_target = code_next;
  assign sweep_active  = (state == STATE_CHARACTERIZE);

  // Clock of the sequencer's state. Between the updates of a search or of
  // tracking only the sample phase and count move, so the other flops are
  // clocked at an update, on a change of mode or a restart, and whenever the
  // tracked code, the held offset flags or slave_walking would change. While
  // the gate is shut every next value below equals the present one, so the
  // flops are right with or without the gate.
  logic       between_updates, state_clock_enable, state_clk;
  logic       held_far_next, held_three_above_next, held_three_below_next;

  assign held_far_next         = freeze && (held_offset > 9'sd3 || held_offset < -9'sd3);
  assign held_three_above_next = freeze && (held_offset == 9'sd3);
  assign held_three_below_next = freeze && (held_offset == -9'sd3);

  assign between_updates = enable && !override_enable && !characterize && !restart && !restart_previous
                           && (state == STATE_SEARCH || state == STATE_TRACK) && phase != 2'd3;

  assign state_clock_enable = !between_updates
                              || (state == STATE_TRACK && !freeze && tracked_code != code)
                              || held_far != held_far_next
                              || held_three_above != held_three_above_next
                              || held_three_below != held_three_below_next
                              || slave_walking != slave_busy;

  wurtap_clock_gate u_state_gate (.clk(clk), .enable(state_clock_enable), .gated_clk(state_clk));

  // While this gate is shut the code and the tracked code hold, and the slave's
  // target is the tracked code, so neither decoder's target moves.
  assign targets_may_move = state_clock_enable;

`ifndef SYNTHESIS
  // Every flop behind the gate must load its present value on a clock that the gate stops
  logic state_would_change;

  assign state_would_change =
      state_next != state || code_next != code || locked_next != locked || lost_next != lost
      || range_error_next != range_error || restart != restart_previous
      || slave_mode_next != slave_mode || settle_count_next != settle_count
      || step_high_next != step_high || (state_next != STATE_IDLE) != line_enable
      || ((state_next == STATE_CHARACTERIZE) && slave_mode_next) != detector_select_slave
      || (!enable && tracked_code != 8'd0)
      || (enable && state_next == STATE_TRACK && !freeze && code_next != tracked_code)
      || slave_busy != slave_walking || held_far_next != held_far
      || held_three_above_next != held_three_above || held_three_below_next != held_three_below
      || track_start || track_update;

  always @(posedge clk) begin
    if (rst_n && !state_clock_enable && state_would_change)
      $fatal(1, "loop: the sequencer's state was due to change while its clock was stopped");
  end
`endif

  // Sample phase and count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= 2'd0;
      high_count <= 2'd0;
    end else begin
      phase      <= phase_next;
      high_count <= high_count_next;
    end
  end

  always_ff @(posedge state_clk or negedge rst_n) begin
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
      tracked_code          <= 8'd0;
      step_high             <= 1'b0;
      last_up               <= 1'b0;
      direction_valid       <= 1'b0;
      reversal_history      <= 2'b00;
      run_length            <= 3'd0;
      held_far              <= 1'b0;
      slave_walking         <= 1'b0;
      held_three_above      <= 1'b0;
      held_three_below      <= 1'b0;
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
      step_high             <= step_high_next;

      if (!enable)                                   tracked_code <= 8'd0;
      else if (state_next == STATE_TRACK && !freeze) tracked_code <= code_next;

      // The code moves only on updates, four clocks apart, so these flags are
      // taken a clock early to keep the offset off the update's paths.
      slave_walking    <= slave_busy;
      held_far         <= held_far_next;
      held_three_above <= held_three_above_next;
      held_three_below <= held_three_below_next;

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
