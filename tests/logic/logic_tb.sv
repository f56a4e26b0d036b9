`timescale 1ps/1fs
// Self-checking bench of wurtap_logic around a behavioural line and detector
module logic_tb;
  import logic_tb_pkg::*;

  // Strobe clock, line and detector of the running case
  real period_ps  = 3333.333;
  real duty       = 0.5;
  real window_ps  = 12.0;
  real shift_ps   = 0.0;
  real segment_delay [0:255];

  localparam logic [2:0] STATE_IDLE = 3'd0, STATE_SETTLE = 3'd1, STATE_SEARCH = 3'd2, STATE_TRACK = 3'd3,
                         STATE_RANGE_ERROR = 3'd4, STATE_CHARACTERIZE = 3'd6;

  localparam real DIVIDER_DELAY_PS = 150.0;
  localparam real CASE_LIMIT_PS    = 200.0e6;

  // Per-segment line settings (ps): a typical-like and a slow-like table
  localparam real TT_D0 = 400.0, TT_STEP = 4.25;
  localparam real SS_D0 = 470.0, SS_STEP = 7.0;
  localparam real CODE_ERROR_PS = 1.0;

  // Inputs of the logic
  logic       rst_n = 1'b0;
  logic       enable = 1'b0, freeze = 1'b0, restart = 1'b0, characterize = 1'b0;
  logic [3:0] range_low = 4'd0, range_high = 4'd15;
  logic       override_enable = 1'b0;
  logic [7:0] override_code = 8'd0;
  logic [7:0] char_first = 8'd0, char_last = 8'd255, char_samples = 8'd15;
  logic       char_slave = 1'b0;
  logic       early = 1'b0;

  // Outputs of the logic
  logic        line_enable, detector_select_slave, locked, lost, range_error, char_done;
  logic [8:0]  sel_a, sel_b, slave_sel_a, slave_sel_b;
  logic [15:0] blend, slave_blend;
  logic [7:0]  code, char_lock_code, char_width, char_transitions;
  logic [2:0]  state;

  // Clocks
  logic strobe = 1'b0;
  logic clk = 1'b0;
  int unsigned strobe_count = 0;

  always begin
    #(period_ps / 2.0) strobe = ~strobe;
  end

  always @(posedge strobe) begin
    strobe_count++;
    if (strobe_count % 2 == 0) clk <= #(DIVIDER_DELAY_PS) ~clk;
  end

  wurtap_logic dut (.*);

  bus_monitor #(.NAME("master")) u_master_monitor (
    .clk(clk), .rst_n(rst_n), .sel_a(sel_a), .sel_b(sel_b), .blend(blend));
  bus_monitor #(.NAME("slave")) u_slave_monitor (
    .clk(clk), .rst_n(rst_n), .sel_a(slave_sel_a), .sel_b(slave_sel_b), .blend(slave_blend));

  // Preset wrapper, on the same clock with early driven by the case. Its
  // reset stays low except in the preset case.
  localparam int PRESET_TEST_CODE = 100;

  logic        preset_rst_n = 1'b0, preset_early = 1'b0;
  logic        preset_line_enable, preset_detector_select_slave, preset_locked, preset_lost;
  logic        preset_range_error, preset_char_done;
  logic [8:0]  preset_sel_a, preset_sel_b, preset_slave_sel_a, preset_slave_sel_b;
  logic [15:0] preset_blend, preset_slave_blend;
  logic [7:0]  preset_code, preset_char_lock_code, preset_char_width, preset_char_transitions;
  logic [2:0]  preset_state;

  wurtap_preset #(.PRESET_CODE(PRESET_TEST_CODE)) u_preset (
    .clk                   (clk),
    .rst_n                 (preset_rst_n),
    .early                 (preset_early),
    .enable                (1'b1),
    .freeze                (1'b0),
    .restart               (1'b0),
    .characterize          (1'b0),
    .range_low             (4'd0),
    .range_high            (4'd15),
    .override_enable       (1'b0),
    .override_code         (8'd0),
    .char_first            (8'd0),
    .char_last             (8'd255),
    .char_samples          (8'd15),
    .char_slave            (1'b0),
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

  // Reproducible random numbers (xorshift32)
  int unsigned random_state = 32'h1234_5678;

  function automatic real uniform();
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return real'(random_state) / 4294967296.0;
  endfunction

  // Line table d(n) = d0 + n * step + a few-ps error that is fixed per code
  function automatic real code_error(input int n);
    return CODE_ERROR_PS * $sin(2.7 * n + 0.3);
  endfunction

  task automatic build_line(input real d0, input real step);
    for (int n = 0; n < 256; n++) segment_delay[n] = d0 + n * step + code_error(n);
  endtask

  function automatic real delay_of(input int n);
    if (n < 0) return 0.0;
    if (n > 255) n = 255;
    return segment_delay[n] + shift_ps;
  endfunction

  // Master delay seen by the detector; in a slave sweep the slave stands in segment 4's place
  function automatic real detector_delay();
    int master_code, slave_code;
    master_code = bus_code(sel_a, sel_b, blend);
    slave_code  = bus_code(slave_sel_a, slave_sel_b, slave_blend);
    if (detector_select_slave === 1'b1) return 3.0 * delay_of(master_code) + delay_of(slave_code);
    return 4.0 * delay_of(master_code);
  endfunction

  // fb edges launched by recent reference edges
  localparam int LAUNCHES = 8;
  real rise_time [0:LAUNCHES-1];
  real fall_time [0:LAUNCHES-1];
  bit  launch_settled [0:LAUNCHES-1];
  int  launch_index = 0;

  initial begin
    for (int i = 0; i < LAUNCHES; i++) begin
      rise_time[i] = -1.0e9;
      fall_time[i] = -1.0e9;
      launch_settled[i] = 0;
    end
  end

  // Launch whose fb edge lies nearest to t, which decides a sample there
  function automatic int nearest_launch(input real t);
    int nearest;
    real distance, best;
    nearest = 0;
    best = 1.0e12;
    for (int i = 0; i < LAUNCHES; i++) begin
      distance = (t > rise_time[i]) ? t - rise_time[i] : rise_time[i] - t;
      if (distance < best) begin
        best = distance;
        nearest = i;
      end
      distance = (t > fall_time[i]) ? t - fall_time[i] : fall_time[i] - t;
      if (distance < best) begin
        best = distance;
        nearest = i;
      end
    end
    return nearest;
  endfunction

  // Probability that the detector reads fb high at time t. Inside the window
  // around an fb edge the probability ramps linearly across the window.
  function automatic real high_probability(input real t);
    real level, delta;
    level = 0.0;
    for (int i = 0; i < LAUNCHES; i++) begin
      if (rise_time[i] <= t && t < fall_time[i]) level = 1.0;
    end
    for (int i = 0; i < LAUNCHES; i++) begin
      delta = t - rise_time[i];
      if (delta > -window_ps / 2.0 && delta < window_ps / 2.0) return 0.5 + delta / window_ps;
      delta = t - fall_time[i];
      if (delta > -window_ps / 2.0 && delta < window_ps / 2.0) return 0.5 - delta / window_ps;
    end
    return level;
  endfunction

  // Same probability for a code held long enough that every launch saw it
  function automatic real static_probability(input real tau);
    real level, delta, rise, fall;
    level = 0.0;
    for (int k = 1; k <= LAUNCHES; k++) begin
      rise = -k * period_ps + tau;
      fall = rise + duty * period_ps;
      if (rise <= 0.0 && 0.0 < fall) level = 1.0;
    end
    for (int k = 1; k <= LAUNCHES; k++) begin
      rise = -k * period_ps + tau;
      fall = rise + duty * period_ps;
      delta = -rise;
      if (delta > -window_ps / 2.0 && delta < window_ps / 2.0) return 0.5 + delta / window_ps;
      delta = -fall;
      if (delta > -window_ps / 2.0 && delta < window_ps / 2.0) return 0.5 - delta / window_ps;
    end
    return level;
  endfunction

  // Detector: sample fb on the rising reference edge, retime on the falling one.
  // Each decision carries whether the master bus of the edge it saw was
  // settled at the code register's value when that edge was launched.
  logic detector_latch = 1'b0;
  bit   detector_settled = 0, early_settled = 0;

  always @(posedge strobe) begin
    real p;
    p = high_probability($realtime);
    detector_latch = (uniform() < p);
    detector_settled = launch_settled[nearest_launch($realtime)];
    if (line_enable === 1'b1) begin
      rise_time[launch_index] = $realtime + detector_delay();
      fall_time[launch_index] = rise_time[launch_index] + duty * period_ps;
      launch_settled[launch_index] = settled_bus(int'(code), sel_a, sel_b, blend);
      launch_index = (launch_index + 1) % LAUNCHES;
    end
  end

  always @(negedge strobe) begin
    early <= detector_latch;
    early_settled <= detector_settled;
  end

  // Code where the master delay crosses one period (interpolated)
  function automatic real crossing_code(input real target_ps);
    real previous, now;
    previous = 4.0 * delay_of(0);
    if (previous >= target_ps) return 0.0;
    for (int n = 1; n < 256; n++) begin
      now = 4.0 * delay_of(n);
      if (now >= target_ps) return (n - 1) + (target_ps - previous) / (now - previous);
      previous = now;
    end
    return 999.0;
  endfunction

  // Case bookkeeping
  string case_name;
  bit    case_failed = 0;
  string failure = "";
  string detail = "";

  task automatic fail(input string message);
    if (!case_failed) failure = message;
    case_failed = 1;
    $display("  check failed at %0t ps: %s", $time, message);
  endtask

  // Continuous checks, armed per case
  bit   forbid_lock = 0;
  int   forbid_lock_above = 999;
  int   select_errors = 0;
  int   code_min_seen = 999, code_max_seen = -1;

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (forbid_lock && locked === 1'b1) fail("lock flag set where no lock is allowed");
      if (locked === 1'b1 && code > forbid_lock_above) fail($sformatf("lock flag set at code %0d", code));
      if (detector_select_slave === 1'b1 && state !== STATE_CHARACTERIZE) select_errors++;
      if (int'(code) < code_min_seen) code_min_seen = int'(code);
      if (int'(code) > code_max_seen) code_max_seen = int'(code);
    end
  end

  // Slave bus against the loop state. While the loop tracks unfrozen, the
  // slave joins the master within 40 clocks and then matches it on every
  // clock. While a search runs (settle, search, range error) or freeze holds
  // it, the slave stays at the last tracked code (n = 0 before any tracking),
  // or walks straight back to it after an override or a sweep.
  localparam int SLAVE_CATCH_UP_CLOCKS = 40;
  localparam int UNKNOWN_DISTANCE = 1000;

  int         slave_hold = 0;
  int         slave_errors = 0;
  string      slave_error_first = "";
  bit         slave_joined = 0;
  int         track_clocks = 0, hold_clocks = 0;
  int         previous_distance = 0;
  logic [2:0] previous_state = STATE_IDLE;
  bit         previous_holding = 0;

  function automatic bit is_search_state(input logic [2:0] value);
    return value == STATE_SETTLE || value == STATE_SEARCH || value == STATE_RANGE_ERROR;
  endfunction

  task automatic slave_error(input string message);
    if (slave_errors == 0) slave_error_first = $sformatf("%s at %0t ps", message, $time);
    slave_errors++;
  endtask

  // freeze as the loop took it on the last rising edge
  bit freeze_at_edge = 0;

  always @(posedge clk) freeze_at_edge <= freeze;

  always @(negedge clk) begin
    if (rst_n !== 1'b1) begin
      slave_hold = 0;
      previous_state = STATE_IDLE;
      previous_holding = 0;
    end else begin
      int slave_now, distance;
      bit tracking, holding;
      slave_now = bus_code(slave_sel_a, slave_sel_b, slave_blend);
      tracking  = (state === STATE_TRACK) && !freeze_at_edge;
      holding   = is_search_state(state) || (state === STATE_TRACK && freeze_at_edge);

      if (state === STATE_IDLE) slave_hold = 0;

      if (tracking) begin
        if (previous_state !== STATE_TRACK || previous_holding) begin
          slave_joined = 0;
          track_clocks = 0;
        end
        track_clocks++;
        if (slave_sel_a === sel_a && slave_sel_b === sel_b && slave_blend === blend) slave_joined = 1;
        else if (slave_joined) slave_error("slave left the master while tracking");
        else if (track_clocks == SLAVE_CATCH_UP_CLOCKS) slave_error("slave did not join the master");
        slave_hold = int'(code);
        previous_distance = slave_joined ? 0 : UNKNOWN_DISTANCE;
      end

      if (holding) begin
        if (!previous_holding) hold_clocks = 0;
        hold_clocks++;
        distance = (slave_now > slave_hold) ? slave_now - slave_hold : slave_hold - slave_now;
        if (slave_now < 0) slave_error("malformed slave bus while held");
        else if (distance > previous_distance)
          slave_error($sformatf("slave moved from the held code %0d to %0d (state %0d, freeze %b)", slave_hold,
                                slave_now, state, freeze_at_edge));
        else if (hold_clocks == SLAVE_CATCH_UP_CLOCKS && distance != 0)
          slave_error($sformatf("slave at %0d, not back at the held code %0d", slave_now, slave_hold));
        previous_distance = distance;
      end

      // Override and sweeps may leave the slave anywhere
      if (!tracking && !holding) previous_distance = UNKNOWN_DISTANCE;
      previous_state = state;
      previous_holding = holding;
    end
  end

  // Tracking judgements, read from the loop at the edge where each is made.
  // judgement_run counts the judgements in one direction up to the latest.
  int judgements = 0;
  int judgement_run = 0;
  bit judgement_up = 0;

  always @(posedge clk) begin
    if (rst_n !== 1'b1 || dut.u_loop.state !== STATE_TRACK) begin
      judgement_run = 0;
    end else if (enable === 1'b1 && override_enable === 1'b0 && characterize === 1'b0
        && dut.u_loop.phase === 2'd3
        && !(dut.u_loop.restart_edge === 1'b1 && freeze === 1'b0)) begin
      judgement_run = (judgement_run > 0 && dut.u_loop.majority_high === judgement_up) ? judgement_run + 1 : 1;
      judgement_up  = dut.u_loop.majority_high;
      judgements++;
    end
  end

  // Samples that the loop counts, each traced back to the edge it came from.
  // The loop takes early through one flop, so the sample counted at an edge
  // is the one that flop took at the edge before. unsettled_samples counts
  // those whose edge was launched while the master bus was still on its way
  // to the code register's value.
  bit sample_settled = 0;
  int counted_samples = 0;
  int unsettled_samples = 0;
  string unsettled_first = "";

  always @(posedge clk) begin
    if (rst_n === 1'b1 && enable === 1'b1 && override_enable === 1'b0 && characterize === 1'b0
        && (dut.u_loop.state === STATE_SEARCH || dut.u_loop.state === STATE_TRACK)
        && dut.u_loop.phase !== 2'd0 && !(dut.u_loop.restart_edge === 1'b1 && freeze === 1'b0)) begin
      counted_samples++;
      if (!sample_settled) begin
        if (unsettled_samples == 0)
          unsettled_first = $sformatf("at %0t ps, code %0d, phase %0d", $time, code, dut.u_loop.phase);
        unsettled_samples++;
      end
    end
    sample_settled = early_settled;
  end

  task automatic clear_code_range();
    @(negedge clk);
    code_min_seen = 999;
    code_max_seen = -1;
  endtask

  task automatic wait_ns(input real ns);
    #(ns * 1000.0);
  endtask

  task automatic wait_clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  real release_time = 0.0;

  // Reset with every input at its bring-up value, then enable
  task automatic start_from_reset();
    rst_n = 1'b0;
    wait_clocks(5);
    @(negedge clk);
    rst_n = 1'b1;
    release_time = $realtime;
    wait_clocks(3);
    enable = 1'b1;
  endtask

  // Wait for the lock flag, returning the time from reset release in ns
  task automatic wait_lock(input real limit_ns, output bit ok, output real lock_ns);
    real start;
    start = $realtime;
    ok = 0;
    lock_ns = -1.0;
    while (($realtime - start) < limit_ns * 1000.0) begin
      @(negedge clk);
      if (locked === 1'b1) begin
        ok = 1;
        lock_ns = ($realtime - release_time) / 1000.0;
        return;
      end
    end
  endtask

  // Hold in lock and check the codes reached against the crossing
  task automatic check_hold(input real hold_ns, input real tolerance_codes);
    real crossing;
    crossing = crossing_code(period_ps);
    clear_code_range();
    wait_ns(hold_ns);
    if (locked !== 1'b1) fail("lock flag dropped while holding");
    if (code_min_seen < crossing - tolerance_codes || code_max_seen > crossing + tolerance_codes)
      fail($sformatf("codes %0d to %0d against crossing %.1f", code_min_seen, code_max_seen, crossing));
    if (4.0 * delay_of(code) > 1.5 * period_ps || 4.0 * delay_of(code) < 0.75 * period_ps)
      fail($sformatf("master delay %.0f ps against period %.0f ps", 4.0 * delay_of(code), period_ps));
  endtask

  // Lock from reset at the current line and check it
  task automatic lock_and_check(input real limit_ns);
    bit ok;
    real lock_ns;
    start_from_reset();
    wait_lock(limit_ns, ok, lock_ns);
    if (!ok) begin
      fail("no lock");
      return;
    end
    detail = $sformatf("lock_ns=%.0f", lock_ns);
    if (lost !== 1'b0) fail("lost set during acquisition");
    if (lock_ns > 4000.0) fail("lock took longer than 4 us");
    check_hold(2000.0, 2.0);
    detail = $sformatf("%s code=%0d crossing=%.1f", detail, code, crossing_code(period_ps));
  endtask

  // After a mode exit or loss: the search restarts from n = 0, then locks
  task automatic check_restart_and_lock(input real limit_ns);
    bit ok, reached_zero;
    real start;
    start = $realtime;
    reached_zero = 0;
    ok = 0;
    while (($realtime - start) < limit_ns * 1000.0) begin
      @(negedge clk);
      if (code == 8'd0 && state == STATE_SETTLE) reached_zero = 1;
      if (reached_zero && locked === 1'b1) begin
        ok = 1;
        break;
      end
    end
    if (!reached_zero) fail("search did not restart from n = 0");
    if (!ok) begin
      fail("no lock after restart");
      return;
    end
    check_hold(1500.0, 2.0);
  endtask

  task automatic set_line(input real period, input real duty_cycle, input real d0, input real step);
    period_ps = period;
    duty = duty_cycle;
    build_line(d0, step);
  endtask

  // Offset d0 so that the master delay at code n equals target_ps exactly
  function automatic real d0_for(input int n, input real step, input real target_ps);
    return target_ps / 4.0 - n * step - code_error(n);
  endfunction

  // Expected characterization results from the static detector probability
  task automatic check_characterization(input bit slave_sweep, input int held_code);
    real probability [0:255];
    int  first, last, samples, high_last, low_first, lock_low, lock_high, width_low, width_high;
    real tau, chance_floor;
    first = char_first;
    last = char_last;
    samples = char_samples;
    chance_floor = 1.0e-6;
    for (int n = first; n <= last; n++) begin
      tau = slave_sweep ? 3.0 * delay_of(held_code) + delay_of(n) : 4.0 * delay_of(n);
      probability[n] = static_probability(tau);
    end

    // Last certain all-high code before the first certain all-low one
    low_first = -1;
    high_last = -1;
    for (int n = first; n <= last; n++) begin
      if (probability[n] == 1.0) high_last = n;
      if (probability[n] == 0.0 && high_last >= 0) begin
        low_first = n;
        break;
      end
    end
    if (low_first < 0) begin
      fail("bench line has no transition inside the sweep");
      return;
    end

    // Mixed codes may come out all high or all low by chance
    lock_low = high_last + 1;
    lock_high = low_first;
    width_high = low_first - high_last + 1;
    width_low = width_high;
    for (int a = high_last; a < low_first; a++) begin
      for (int b = a + 1; b <= low_first; b++) begin
        bit a_possible, b_possible;
        a_possible = (a == high_last) || ((probability[a] ** samples) > chance_floor);
        b_possible = (b == low_first) || (((1.0 - probability[b]) ** samples) > chance_floor);
        if (a_possible && b_possible && (b - a + 1) < width_low) width_low = b - a + 1;
      end
    end

    detail = $sformatf("%s lock_code=%0d width=%0d transitions=%0d expected %0d..%0d, %0d..%0d, 1",
                       detail, char_lock_code, char_width, char_transitions,
                       lock_low, lock_high, width_low, width_high);
    if (char_lock_code < lock_low || char_lock_code > lock_high) fail("char_lock_code");
    if (char_width < width_low || char_width > width_high) fail("char_width");
    if (char_transitions != 1) fail("char_transitions");
  endtask

  //--------------------------------------------------------------------------
  // Cases
  //--------------------------------------------------------------------------

  task automatic case_lock(input real period);
    set_line(period, 0.5, TT_D0, TT_STEP);
    lock_and_check(6000.0);
  endtask

  // T/2 crossing at a coarse code (c = 3), started well below it
  task automatic case_half_period_coarse(input real duty_cycle);
    set_line(3333.333, duty_cycle, 0.0, TT_STEP);
    build_line(d0_for(48, TT_STEP, 3333.333 * (1.0 - duty_cycle)), TT_STEP);
    lock_and_check(6000.0);
    if (range_error === 1'b1) fail("range error");
  endtask

  // T/2 crossing at c = 0, the start just below or just above it
  task automatic case_half_period_start(input real duty_cycle, input real start_offset_ps);
    set_line(2500.0, duty_cycle, 0.0, SS_STEP);
    build_line(d0_for(0, SS_STEP, 2500.0 * (1.0 - duty_cycle) + start_offset_ps), SS_STEP);
    lock_and_check(6000.0);
    if (range_error === 1'b1) fail("range error");
  endtask

  task automatic case_range_above_lock();
    set_line(2500.0, 0.5, SS_D0, SS_STEP);
    range_low = 4'd3;
    forbid_lock = 1;
    start_from_reset();
    wait_ns(4000.0);
    if (range_error !== 1'b1) fail("no range error");
    if (code_max_seen >= 16 * 4) fail($sformatf("search went on to code %0d", code_max_seen));
    if (state !== STATE_RANGE_ERROR || code !== 8'd0) fail("loop not parked at n = 0");
    detail = $sformatf("crossings T %.1f 2T %.1f, highest code %0d",
                       crossing_code(2500.0), crossing_code(5000.0), code_max_seen);
    wait_ns(2000.0);
    if (range_error !== 1'b1 || state !== STATE_RANGE_ERROR) fail("range error not held");
  endtask

  task automatic case_short_line();
    set_line(3333.333, 0.5, 200.0, 1.5);
    forbid_lock = 1;
    start_from_reset();
    wait_ns(6000.0);
    if (range_error !== 1'b1) fail("no range error");
    if (state !== STATE_RANGE_ERROR || code !== 8'd0) fail("loop not parked at n = 0");
    detail = $sformatf("longest master delay %.0f ps", 4.0 * delay_of(255));
  endtask

  task automatic case_override_release();
    int target;
    set_line(2500.0, 0.5, SS_D0, SS_STEP);
    lock_and_check(6000.0);
    target = $rtoi(crossing_code(5000.0) + 0.5);
    @(negedge clk);
    override_code = target[7:0];
    override_enable = 1'b1;
    wait_ns(2000.0);
    if (code !== target[7:0]) fail("code does not follow the override");
    if (bus_code(sel_a, sel_b, blend) != target || bus_code(slave_sel_a, slave_sel_b, slave_blend) != target)
      fail("bus does not carry the override code");
    @(negedge clk);
    override_enable = 1'b0;
    wait_clocks(2);
    forbid_lock_above = $rtoi(crossing_code(2500.0)) + 16;
    check_restart_and_lock(6000.0);
    detail = $sformatf("%s override=%0d relock code=%0d", detail, target, code);
  endtask

  task automatic case_characterize(input bit slave_sweep);
    int held_code, center;
    bit ok;
    real start;
    set_line(3333.333, 0.5, 0.0, TT_STEP);
    build_line(d0_for(100, TT_STEP, 3333.333), TT_STEP);
    lock_and_check(6000.0);
    held_code = code;
    center = slave_sweep ? held_code : 100;
    @(negedge clk);
    char_first = center - 20;
    char_last = center + 20;
    char_samples = slave_sweep ? 8'd63 : 8'd31;
    char_slave = slave_sweep;
    characterize = 1'b1;
    start = $realtime;
    ok = 0;
    wait_clocks(2);
    while (($realtime - start) < 60.0e6) begin
      @(negedge clk);
      if (slave_sweep) begin
        if (detector_select_slave !== 1'b1) fail("detector_select_slave low in a slave sweep");
        if (bus_code(sel_a, sel_b, blend) != held_code) fail("master bus moved in a slave sweep");
      end else begin
        if (detector_select_slave !== 1'b0) fail("detector_select_slave high in a master sweep");
        if (slave_sel_a !== sel_a || slave_sel_b !== sel_b || slave_blend !== blend)
          fail("slave bus differs in a master sweep");
      end
      if (char_done === 1'b1) begin
        ok = 1;
        break;
      end
    end
    if (!ok) begin
      fail("char_done never rose");
      return;
    end
    check_characterization(slave_sweep, held_code);
    @(negedge clk);
    characterize = 1'b0;
    wait_clocks(2);
    if (detector_select_slave !== 1'b0) fail("detector_select_slave high after the sweep");
    check_restart_and_lock(8000.0);
  endtask

  // Every coarse crossing both ways: lock dither across a boundary, fine
  // sweeps of both buses up and down, and override jumps
  task automatic case_bus_order();
    bit ok;
    int dither_up, dither_down;
    set_line(3333.333, 0.5, 0.0, TT_STEP);
    build_line(d0_for(112, TT_STEP, 3333.333 + 3.0), TT_STEP);
    lock_and_check(6000.0);
    dither_up = u_master_monitor.moves_up;
    dither_down = u_master_monitor.moves_down;
    wait_ns(4000.0);
    dither_up = u_master_monitor.moves_up - dither_up;
    dither_down = u_master_monitor.moves_down - dither_down;
    if (dither_up == 0 || dither_down == 0) fail("lock did not dither across the coarse boundary");

    char_samples = 8'd1;
    for (int pass = 0; pass < 4; pass++) begin
      real start;
      @(negedge clk);
      char_slave = (pass >= 2);
      char_first = pass[0] ? 8'd255 : 8'd0;
      char_last  = pass[0] ? 8'd0 : 8'd255;
      characterize = 1'b1;
      wait_clocks(2);
      start = $realtime;
      ok = 0;
      while (($realtime - start) < 40.0e6) begin
        @(negedge clk);
        if (char_done === 1'b1) begin
          ok = 1;
          break;
        end
      end
      if (!ok) fail("sweep did not finish");
      @(negedge clk);
      characterize = 1'b0;
      wait_clocks(40);
    end

    for (int jump = 0; jump < 4; jump++) begin
      @(negedge clk);
      override_code = (jump % 2 == 0) ? 8'd255 : 8'd3;
      override_enable = 1'b1;
      wait_clocks(40);
      if (bus_code(sel_a, sel_b, blend) != override_code) fail("override walk did not finish");
    end
    @(negedge clk);
    override_enable = 1'b0;
    check_restart_and_lock(8000.0);

    detail = $sformatf("%s dither moves %0d/%0d, master moves %0d/%0d, slave moves %0d/%0d", detail,
                       dither_up, dither_down, u_master_monitor.moves_up, u_master_monitor.moves_down,
                       u_slave_monitor.moves_up, u_slave_monitor.moves_down);
    if (u_master_monitor.moves_up < 45 || u_master_monitor.moves_down < 45)
      fail("too few master coarse crossings seen");
    if (u_slave_monitor.moves_up < 45 || u_slave_monitor.moves_down < 45)
      fail("too few slave coarse crossings seen");
  endtask

  // Dither pair across a coarse boundary, lower code (c, 15) and upper code
  // (c + 1, 0), with the crossing midway between them. After lock the window
  // opens so that each code of the pair reads right 7 times in 10, and the
  // loop dithers for PAIR_UPDATES updates. A vote of three settled samples is
  // then right with 0.784, and 0.616 if one of them comes from the upper
  // code's delay, which is what the bus state (c, 16) gives. The vote at the
  // lower code after a step down from the upper one must be right at least
  // PAIR_RIGHT_MIN of the time, midway between the two.
  localparam real PAIR_RIGHT_CHANCE = 0.7;
  localparam real PAIR_RIGHT_MIN    = 0.70;
  localparam int  PAIR_UPDATES      = 1200;

  task automatic case_boundary_pair(input real period, input int lower);
    real step_ps, down_fraction, up_fraction;
    int previous, arrival, updates, outside, down_votes, down_right, up_votes, up_right;
    set_line(period, 0.5, 0.0, TT_STEP);
    build_line(period / 4.0 - (segment_delay[lower] + segment_delay[lower + 1]) / 2.0, TT_STEP);
    lock_and_check(6000.0);
    if (case_failed) return;

    step_ps = 4.0 * (segment_delay[lower + 1] - segment_delay[lower]);
    window_ps = step_ps / 2.0 / (PAIR_RIGHT_CHANCE - 0.5);
    @(negedge clk);
    previous = int'(code);
    arrival = 0;
    updates = 0;
    outside = 0;
    down_votes = 0;
    down_right = 0;
    up_votes = 0;
    up_right = 0;
    while (updates < PAIR_UPDATES) begin
      @(negedge clk);
      if (int'(code) == previous) continue;
      updates++;
      if (previous == lower && arrival < 0) begin
        down_votes++;
        if (int'(code) > previous) down_right++;
      end else if (previous == lower && arrival > 0) begin
        up_votes++;
        if (int'(code) > previous) up_right++;
      end
      arrival = (int'(code) > previous) ? 1 : -1;
      previous = int'(code);
      if (previous != lower && previous != lower + 1) outside++;
    end
    if (locked !== 1'b1 || lost !== 1'b0) fail("lock flag dropped or lost set while dithering");

    down_fraction = real'(down_right) / real'(down_votes > 0 ? down_votes : 1);
    up_fraction = real'(up_right) / real'(up_votes > 0 ? up_votes : 1);
    detail = $sformatf("%s pair %0d/%0d window %.1f ps, at %0d right after a step down %0d/%0d (%.3f)",
                       detail, lower, lower + 1, window_ps, lower, down_right, down_votes, down_fraction);
    detail = $sformatf("%s, after a step up %0d/%0d (%.3f), %0d of %0d updates outside the pair", detail,
                       up_right, up_votes, up_fraction, outside, updates);
    if (down_votes < PAIR_UPDATES / 4) fail($sformatf("only %0d steps down onto code %0d", down_votes, lower));
    else if (down_fraction < PAIR_RIGHT_MIN)
      fail($sformatf("vote at %0d after a step down right %.3f of the time", lower, down_fraction));
  endtask

  // Follow tracking after a line step until the lock flag is back. The code
  // must move by one on every update and never otherwise. The loop must stay
  // in tracking, or with to_window_end, it may leave it on the update that
  // finds the code at a window end, which moves nothing.
  task automatic follow_tracking(input real limit_ns, input bit to_window_end, output bit lost_seen,
                                 output int run_at_lost, output bit relocked);
    int previous, moves, judgements_before, last_update;
    real start;
    previous = code;
    moves = 0;
    judgements_before = judgements;
    lost_seen = (lost === 1'b1);
    run_at_lost = 0;
    relocked = 0;
    last_update = 0;
    start = $realtime;
    while (($realtime - start) < limit_ns * 1000.0) begin
      @(negedge clk);
      if (state !== STATE_TRACK) begin
        if (!to_window_end) fail($sformatf("tracking stopped at code %0d", code));
        last_update = 1;
        break;
      end
      if (code != previous) begin
        moves++;
        if (code > previous + 1 || code + 1 < previous)
          fail($sformatf("code jumped from %0d to %0d", previous, code));
        previous = code;
      end
      if (!lost_seen && lost === 1'b1) begin
        lost_seen = 1;
        run_at_lost = judgement_run;
        if (locked !== 1'b0) fail("lock flag still set with lost");
      end
      if (lost_seen && locked === 1'b1) begin
        relocked = 1;
        break;
      end
    end
    if (moves != judgements - judgements_before - last_update)
      fail($sformatf("%0d code moves in %0d updates", moves, judgements - judgements_before - last_update));
  endtask

  // Follow a search to its end. The master starts again from n = 0, and the
  // slave stays at held_code on every clock. Returns once the loop tracks or
  // parks in a range error.
  task automatic follow_search(input int held_code, input real limit_ns, output bit tracking);
    bit reached_zero;
    int slave_now;
    real start;
    reached_zero = 0;
    tracking = 0;
    start = $realtime;
    while (($realtime - start) < limit_ns * 1000.0) begin
      @(negedge clk);
      if (state === STATE_TRACK) begin
        tracking = 1;
        break;
      end
      if (code == 8'd0 && state === STATE_SETTLE) reached_zero = 1;
      slave_now = bus_code(slave_sel_a, slave_sel_b, slave_blend);
      if (slave_now != held_code)
        fail($sformatf("slave at %0d during the search, last tracked code %0d", slave_now, held_code));
      if (state === STATE_RANGE_ERROR) break;
    end
    if (!reached_zero) fail("search did not restart from n = 0");
  endtask

  // Nine-code step in lock: lost after six updates one way, tracking goes on
  // to the new crossing, and only the restart bit clears lost
  task automatic case_loss_of_lock();
    bit lost_seen, relocked;
    int run_at_lost, locked_code;
    set_line(3333.333, 0.5, TT_D0, TT_STEP);
    lock_and_check(6000.0);
    if (lost !== 1'b0) fail("lost set before the step");
    locked_code = code;

    @(negedge clk);
    shift_ps = 9.0 * TT_STEP;
    follow_tracking(3000.0, 0, lost_seen, run_at_lost, relocked);
    detail = $sformatf("%s lost after a run of %0d", detail, run_at_lost);
    if (!lost_seen) fail("lost did not rise after the step");
    else if (run_at_lost != 6) fail($sformatf("lost rose after a run of %0d updates", run_at_lost));
    if (!relocked) begin
      fail("no lock at the new crossing");
      return;
    end
    check_hold(1500.0, 2.0);
    if (lost !== 1'b1) fail("lost cleared without a restart");
    detail = $sformatf("%s, codes %0d to %0d, crossing %.1f", detail, locked_code, code, crossing_code(period_ps));

    @(negedge clk);
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    if (lost !== 1'b0) fail("restart did not clear lost");
    check_restart_and_lock(6000.0);
  endtask

  // Freeze in lock on a static line: for 200 clocks the lock flag holds and
  // lost stays low, the slave holds its code and the master dithers on
  task automatic case_freeze_no_drift();
    int held_code, slave_now, moves, previous, lowest, highest, judgements_before, judged;
    set_line(3333.333, 0.5, TT_D0, TT_STEP);
    lock_and_check(6000.0);
    @(negedge clk);
    held_code = bus_code(slave_sel_a, slave_sel_b, slave_blend);
    freeze = 1'b1;

    judgements_before = judgements;
    previous = int'(code);
    lowest = previous;
    highest = previous;
    moves = 0;
    repeat (200) begin
      @(negedge clk);
      slave_now = bus_code(slave_sel_a, slave_sel_b, slave_blend);
      if (slave_now != held_code) fail($sformatf("slave at %0d while frozen at %0d", slave_now, held_code));
      if (locked !== 1'b1) fail("lock flag dropped while frozen");
      if (lost !== 1'b0) fail("lost set while frozen");
      if (state !== STATE_TRACK) fail("loop left tracking while frozen");
      if (int'(code) != previous) moves++;
      previous = int'(code);
      if (previous < lowest) lowest = previous;
      if (previous > highest) highest = previous;
    end
    judged = judgements - judgements_before;
    detail = $sformatf("%s held code %0d, master %0d to %0d with %0d moves in %0d judgements", detail,
                       held_code, lowest, highest, moves, judged);
    if (judged < 45 || moves != judged || lowest == highest) fail("master stopped dithering while frozen");

    // Release: the slave takes the master's code again and the lock holds
    @(negedge clk);
    freeze = 1'b0;
    wait_clocks(8);
    if (slave_sel_a !== sel_a || slave_sel_b !== sel_b || slave_blend !== blend)
      fail("slave did not take the master's code after the release");
    check_hold(1500.0, 2.0);
    if (lost !== 1'b0) fail("lost set after the release");
  endtask

  // Freeze in lock, then a nine-code step: the slave holds while the master
  // tracks to the new crossing, lost rises four codes from the held code and
  // the lock flag stays low, restart is blocked, and on release the slave
  // takes the master's code
  task automatic case_freeze();
    int held_code, previous, moves, judgements_before, judged, distance_at_lost, run_at_lost;
    bit lost_seen, relocked;
    set_line(3333.333, 0.5, TT_D0, TT_STEP);
    lock_and_check(6000.0);
    @(negedge clk);
    held_code = bus_code(slave_sel_a, slave_sel_b, slave_blend);
    freeze = 1'b1;
    wait_clocks(2);

    shift_ps = 9.0 * TT_STEP;
    judgements_before = judgements;
    previous = int'(code);
    moves = 0;
    lost_seen = 0;
    distance_at_lost = 0;
    repeat (150) begin
      @(negedge clk);
      if (bus_code(slave_sel_a, slave_sel_b, slave_blend) != held_code) fail("slave moved while frozen");
      if (state !== STATE_TRACK) fail("loop left tracking while frozen");
      if (int'(code) != previous) moves++;
      previous = int'(code);
      if (!lost_seen && lost === 1'b1) begin
        lost_seen = 1;
        distance_at_lost = (previous > held_code) ? previous - held_code : held_code - previous;
        if (locked !== 1'b0) fail("lock flag still set with lost");
      end else if (lost_seen && locked !== 1'b0) begin
        fail("lock flag set while frozen away from the held code");
      end
    end
    judged = judgements - judgements_before;
    detail = $sformatf("%s held code %0d, %0d judgements frozen, lost %0d codes from it, master at %0d", detail,
                       held_code, judged, distance_at_lost, code);
    if (!lost_seen) fail("lost did not rise while frozen");
    else if (distance_at_lost != 4) fail($sformatf("lost rose %0d codes from the held code", distance_at_lost));
    if (judged < 30 || moves != judged) fail($sformatf("%0d code moves in %0d judgements while frozen", moves, judged));

    restart = 1'b1;
    wait_clocks(3);
    restart = 1'b0;
    wait_clocks(20);
    if (state !== STATE_TRACK || lost !== 1'b1 || bus_code(slave_sel_a, slave_sel_b, slave_blend) != held_code)
      fail("restart acted while frozen");

    @(negedge clk);
    freeze = 1'b0;
    follow_tracking(3000.0, 0, lost_seen, run_at_lost, relocked);
    if (!relocked) begin
      fail("no lock after the release");
      return;
    end
    check_hold(1500.0, 2.0);
    if (lost !== 1'b1) fail("lost cleared without a restart");
    if (slave_sel_a !== sel_a || slave_sel_b !== sel_b || slave_blend !== blend)
      fail("slave did not take the master's code after the release");
    detail = $sformatf("%s, relock code %0d, crossing %.1f", detail, code, crossing_code(period_ps));
  endtask

  // Crossing moved past the top of the window (RANGE high 7, codes up to
  // 127): the loop tracks up to 127 and searches again with the slave held
  // there. The line steps back during the search, so the search relocks.
  task automatic case_range_end_high();
    bit tracking, lost_seen, relocked;
    int run_at_lost, last_tracked;
    real lock_ns;
    set_line(3333.333, 0.5, TT_D0, TT_STEP);
    range_high = 4'd7;
    lock_and_check(6000.0);

    @(negedge clk);
    shift_ps = -30.0 * TT_STEP;
    follow_tracking(4000.0, 1, lost_seen, run_at_lost, relocked);
    if (state !== STATE_SETTLE) begin
      fail("no new search at the window end");
      return;
    end
    last_tracked = bus_code(slave_sel_a, slave_sel_b, slave_blend);
    if (last_tracked != 127) fail($sformatf("search started from code %0d, not at the window end", last_tracked));
    if (locked !== 1'b0 || lost !== 1'b1) fail("flags at the window end");
    detail = $sformatf("%s search again at %0d", detail, last_tracked);

    shift_ps = 0.0;
    follow_search(last_tracked, 6000.0, tracking);
    if (!tracking) begin
      fail("no tracking after the search");
      return;
    end
    wait_lock(3000.0, tracking, lock_ns);
    if (!tracking) begin
      fail("no lock after the search");
      return;
    end
    check_hold(1500.0, 2.0);
    detail = $sformatf("%s, relock code %0d, crossing %.1f", detail, code, crossing_code(period_ps));
  endtask

  // Crossing moved below the bottom of the window (RANGE low 7, codes down
  // to 96): the loop searches again from 96 with the slave held there, and
  // the search ends in a range error since the crossing lies outside RANGE
  task automatic case_range_end_low();
    bit tracking, lost_seen, relocked;
    int run_at_lost, last_tracked;
    set_line(3333.333, 0.5, TT_D0, TT_STEP);
    range_low = 4'd7;
    lock_and_check(6000.0);

    @(negedge clk);
    shift_ps = 12.0 * TT_STEP;
    follow_tracking(4000.0, 1, lost_seen, run_at_lost, relocked);
    if (state !== STATE_SETTLE) begin
      fail("no new search at the window end");
      return;
    end
    last_tracked = bus_code(slave_sel_a, slave_sel_b, slave_blend);
    if (last_tracked != 96) fail($sformatf("search started from code %0d, not at the window end", last_tracked));
    if (locked !== 1'b0 || lost !== 1'b1) fail("flags at the window end");

    forbid_lock = 1;
    follow_search(last_tracked, 6000.0, tracking);
    if (tracking || state !== STATE_RANGE_ERROR || range_error !== 1'b1) begin
      fail("no range error after the search");
      return;
    end
    repeat (50) begin
      @(negedge clk);
      if (bus_code(slave_sel_a, slave_sel_b, slave_blend) != last_tracked) fail("slave moved in the range error");
    end
    detail = $sformatf("%s search again at %0d, range error, crossing %.1f", detail, last_tracked,
                       crossing_code(period_ps));
  endtask

  // Restart bit in lock: the search starts from n = 0, the slave holds the
  // last tracked code until tracking resumes, then follows the master
  task automatic case_slave_held_search();
    bit tracking;
    int held_code;
    real lock_ns;
    set_line(3333.333, 0.5, TT_D0, TT_STEP);
    lock_and_check(6000.0);
    @(negedge clk);
    held_code = code;
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
    if (state !== STATE_SETTLE || locked !== 1'b0) fail("restart did not start a search");
    follow_search(held_code, 6000.0, tracking);
    if (!tracking) begin
      fail("no tracking after the search");
      return;
    end
    wait_lock(3000.0, tracking, lock_ns);
    if (!tracking) begin
      fail("no lock after the search");
      return;
    end
    check_hold(1500.0, 2.0);
    detail = $sformatf("%s held code %0d, relock code %0d", detail, held_code, code);
  endtask

  task automatic case_override_clears_lock();
    set_line(3333.333, 0.5, TT_D0, TT_STEP);
    lock_and_check(6000.0);
    @(negedge clk);
    override_code = code;
    override_enable = 1'b1;
    @(negedge clk);
    if (locked !== 1'b0) fail("lock flag still set one clock into override");
    repeat (40) begin
      @(negedge clk);
      if (locked !== 1'b0) fail("lock flag set in override");
    end
    @(negedge clk);
    override_enable = 1'b0;
    check_restart_and_lock(6000.0);
  endtask

  task automatic case_characterize_clears_lock();
    bit ok;
    set_line(3333.333, 0.5, TT_D0, TT_STEP);
    lock_and_check(6000.0);
    @(negedge clk);
    char_first = code - 8'd2;
    char_last = code + 8'd2;
    char_samples = 8'd3;
    characterize = 1'b1;
    @(negedge clk);
    if (locked !== 1'b0) fail("lock flag still set one clock into characterization");
    ok = 0;
    repeat (200) begin
      @(negedge clk);
      if (locked !== 1'b0) fail("lock flag set in characterization");
      if (char_done === 1'b1) begin
        ok = 1;
        break;
      end
    end
    if (!ok) fail("char_done never rose");
    @(negedge clk);
    characterize = 1'b0;
    check_restart_and_lock(6000.0);
  endtask

  // Preset wrapper timing, counted in rising clk edges from rst_n. The preset
  // lands on the falling edge after edge 1. early is low for the capture on
  // edge 1, then high, low, high, low on edges 2 to 5 and low after, so the
  // first update (edge 5, captures 2 to 4) goes up and the second (edge 9,
  // captures 6 to 8) down. A window one capture early or late gives a down
  // step at edge 5.
  task automatic case_preset_start();
    int master_now, slave_now, expected;
    preset_early = 1'b0;
    @(negedge clk);
    preset_rst_n = 1'b1;
    @(posedge clk);
    #1;
    if (preset_state !== STATE_IDLE || preset_line_enable !== 1'b0 || preset_code !== 8'd0)
      fail("loop out of reset at edge 1, before the preset");
    for (int edge_index = 1; edge_index <= 12; edge_index++) begin
      // just past the falling edge, where the preset is written
      @(negedge clk);
      #1;
      preset_early = (edge_index == 1 || edge_index == 3);
      master_now = bus_code(preset_sel_a, preset_sel_b, preset_blend);
      slave_now  = bus_code(preset_slave_sel_a, preset_slave_sel_b, preset_slave_blend);
      expected = (edge_index < 5) ? PRESET_TEST_CODE : (edge_index < 9) ? PRESET_TEST_CODE + 1 : PRESET_TEST_CODE;
      if (preset_code !== 8'(expected) || master_now != expected || slave_now != expected)
        fail($sformatf("after edge %0d code %0d, buses %0d and %0d, expected %0d", edge_index, preset_code,
                       master_now, slave_now, expected));
      if (preset_state !== STATE_TRACK || preset_line_enable !== 1'b1)
        fail($sformatf("not tracking with the line on after edge %0d", edge_index));
      if (preset_locked !== 1'b0 || preset_lost !== 1'b0 || preset_range_error !== 1'b0)
        fail($sformatf("flags set after edge %0d", edge_index));
    end
    detail = $sformatf("preset %0d, edges 1 to 12 checked", PRESET_TEST_CODE);
  endtask

  //--------------------------------------------------------------------------

  string case_names [$] = '{
    "lock_300mhz", "lock_400mhz",
    "half_period_coarse_duty48", "half_period_coarse_duty52",
    "half_period_below_duty48", "half_period_below_duty52",
    "half_period_above_duty48", "half_period_above_duty52",
    "range_above_lock", "short_line", "override_release",
    "characterize_master", "characterize_slave", "bus_order",
    "loss_of_lock", "freeze", "freeze_no_drift", "range_end_high", "range_end_low", "slave_held_search",
    "override_clears_lock", "characterize_clears_lock", "preset_start",
    "boundary_pair_300mhz", "boundary_pair_400mhz"
  };

  initial begin
    if ($test$plusargs("list")) begin
      foreach (case_names[i]) $display("%s", case_names[i]);
      $finish;
    end
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("no case given, use +case=NAME or +list");
      $finish;
    end
    for (int i = 0; i < case_name.len(); i++) random_state = random_state * 31 + case_name[i];
    build_line(TT_D0, TT_STEP);

    if (case_name == "lock_300mhz") case_lock(3333.333);
    else if (case_name == "lock_400mhz") case_lock(2500.0);
    else if (case_name == "half_period_coarse_duty48") case_half_period_coarse(0.48);
    else if (case_name == "half_period_coarse_duty52") case_half_period_coarse(0.52);
    else if (case_name == "half_period_below_duty48") case_half_period_start(0.48, -2.0);
    else if (case_name == "half_period_below_duty52") case_half_period_start(0.52, -2.0);
    else if (case_name == "half_period_above_duty48") case_half_period_start(0.48, 2.0);
    else if (case_name == "half_period_above_duty52") case_half_period_start(0.52, 2.0);
    else if (case_name == "range_above_lock") case_range_above_lock();
    else if (case_name == "short_line") case_short_line();
    else if (case_name == "override_release") case_override_release();
    else if (case_name == "characterize_master") case_characterize(1'b0);
    else if (case_name == "characterize_slave") case_characterize(1'b1);
    else if (case_name == "bus_order") case_bus_order();
    else if (case_name == "loss_of_lock") case_loss_of_lock();
    else if (case_name == "freeze") case_freeze();
    else if (case_name == "freeze_no_drift") case_freeze_no_drift();
    else if (case_name == "range_end_high") case_range_end_high();
    else if (case_name == "range_end_low") case_range_end_low();
    else if (case_name == "slave_held_search") case_slave_held_search();
    else if (case_name == "override_clears_lock") case_override_clears_lock();
    else if (case_name == "characterize_clears_lock") case_characterize_clears_lock();
    else if (case_name == "preset_start") case_preset_start();
    else if (case_name == "boundary_pair_300mhz") case_boundary_pair(3333.333, 47);
    else if (case_name == "boundary_pair_400mhz") case_boundary_pair(2500.0, 31);
    else begin
      $display("unknown case %s", case_name);
      $finish;
    end

    if (u_master_monitor.violations != 0 || u_slave_monitor.violations != 0)
      fail($sformatf("bus order violations, master %0d slave %0d",
                     u_master_monitor.violations, u_slave_monitor.violations));
    if (slave_errors != 0) fail($sformatf("%0d slave bus errors, first: %s", slave_errors, slave_error_first));
    if (select_errors != 0) fail("detector_select_slave high outside characterization");
    if (unsettled_samples != 0)
      fail($sformatf("%0d of %0d counted samples saw an unsettled bus, first %s", unsettled_samples,
                     counted_samples, unsettled_first));

    if (case_failed) $display("CASE %s FAIL %s; %s", case_name, failure, detail);
    else $display("CASE %s PASS %s", case_name, detail);
    $finish;
  end

  // Run limit by simulated time
  initial if ($test$plusargs("trace")) begin
    forever begin
      @(negedge clk);
      $display("%0t state %0d code %0d locked %b lost %b freeze %b early %b bus %0d", $time, state, code,
               locked, lost, freeze, early, bus_code(sel_a, sel_b, blend));
    end
  end

  initial begin
    #(CASE_LIMIT_PS);
    $display("CASE %s FAIL run limit reached; %s", case_name, detail);
    $finish;
  end

endmodule
