// Characterization sweep with the loop opened at the code input.
//
// While active, the sweep steps its code from first_code to last_code, up or
// down, and counts `early` over `samples` samples at each code, from the
// second sample after the swept bus has reached the code. A code is judged
// high when more than half of its samples are high. The results describe the
// judged sequence in sweep order and hold until the next sweep starts.
module wurtap_char_sweep (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic [7:0] first_code,
  input  logic [7:0] last_code,
  input  logic [7:0] samples,     // 0 is taken as 1
  input  logic       early,
  input  logic       bus_busy,
  output logic [7:0] target,      // next value of the sweep code
  output logic       done,
  output logic [7:0] lock_code,
  output logic [7:0] width,
  output logic [7:0] transitions
);

  localparam logic [1:0] SWEEP_IDLE  = 2'd0;
  localparam logic [1:0] SWEEP_MOVE  = 2'd1;
  localparam logic [1:0] SWEEP_COUNT = 2'd2;
  localparam logic [1:0] SWEEP_DONE  = 2'd3;

  logic [1:0] state;
  logic [7:0] code;
  logic [7:0] sample_index;
  logic [7:0] high_count;
  logic       previous_valid, previous_high;
  logic       found, width_open;
  logic [7:0] codes_since_high;   // codes from the last all-high code, or from first_code

  // Per-code judgement
  logic [7:0] sample_total;
  logic [8:0] high_total;
  logic       upward, last_sample;
  logic       judged_high, all_high, all_low, lock_here;
  logic [7:0] span_here, width_next;

  assign sample_total = (samples == 8'd0) ? 8'd1 : samples;
  assign high_total   = {1'b0, high_count} + {8'd0, early};
  assign upward       = (last_code >= first_code);
  assign last_sample  = (state == SWEEP_COUNT) && (sample_index == sample_total);
  assign judged_high  = ({high_total, 1'b0} > {2'b00, sample_total});
  assign all_high     = (high_total == {1'b0, sample_total});
  assign all_low      = (high_total == 9'd0);
  assign lock_here    = !found && previous_valid && previous_high && !judged_high;

  // Codes counted up to and including this one, saturating
  assign span_here  = (codes_since_high == 8'hFF) ? 8'hFF : codes_since_high + 8'd1;
  assign width_next = (width == 8'hFF) ? 8'hFF : width + 8'd1;

  // Next sweep code
  always_comb begin
    target = code;
    if (state == SWEEP_IDLE && active) begin
      target = first_code;
    end else if (last_sample && code != last_code) begin
      target = upward ? code + 8'd1 : code - 8'd1;
    end
  end

  // Outside a sweep nothing here changes, so the block's clock stops once it
  // is back in SWEEP_IDLE, where every next value equals the present one
  logic running, sweep_clk;

  assign running = active || (state != SWEEP_IDLE);

  wurtap_clock_gate u_sweep_gate (.clk(clk), .enable(running), .gated_clk(sweep_clk));

  always_ff @(posedge sweep_clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= SWEEP_IDLE;
      code             <= 8'd0;
      sample_index     <= 8'd0;
      high_count       <= 8'd0;
      previous_valid   <= 1'b0;
      previous_high    <= 1'b0;
      found            <= 1'b0;
      width_open       <= 1'b0;
      codes_since_high <= 8'd0;
      done             <= 1'b0;
      lock_code        <= 8'd0;
      width            <= 8'd0;
      transitions      <= 8'd0;
    end else begin
      code <= target;

      if (!active) begin
        state <= SWEEP_IDLE;
      end else begin
        case (state)

          // Start, clear results
          SWEEP_IDLE: begin
            state            <= SWEEP_MOVE;
            previous_valid   <= 1'b0;
            previous_high    <= 1'b0;
            found            <= 1'b0;
            width_open       <= 1'b0;
            codes_since_high <= 8'd0;
            done             <= 1'b0;
            lock_code        <= 8'd0;
            width            <= 8'd0;
            transitions      <= 8'd0;
          end

          // Wait for the bus to reach first_code
          SWEEP_MOVE: begin
            if (!bus_busy) begin
              state        <= SWEEP_COUNT;
              sample_index <= 8'd0;
              high_count   <= 8'd0;
            end
          end

          // Drop one sample, then count. early reaches us through a flop, so
          // the first sample counted after a step comes from an edge launched
          // in the clock after it. A step down across a coarse boundary spends
          // that clock in (c, 16), which delays like (c + 1, 0), so the drop
          // waits until the swept bus stands at the code.
          SWEEP_COUNT: begin
            if (sample_index == 8'd0) begin
              if (!bus_busy) sample_index <= 8'd1;
            end else if (!last_sample) begin
              high_count   <= high_total[7:0];
              sample_index <= sample_index + 8'd1;
            end else begin
              previous_valid <= 1'b1;
              previous_high  <= judged_high;
              if (previous_valid && previous_high && !judged_high && transitions != 8'hFF) begin
                transitions <= transitions + 8'd1;
              end

              // Width of the lock transition: the codes from the last code with
              // every sample high, before the lock code, to the first code with
              // every sample low, at or after it, both ends included. A clean
              // step from all high to all low gives 2. Without an all-high code
              // the count starts at first_code, and without an all-low code it
              // runs to last_code. No lock code found leaves the results at 0.
              if (lock_here) begin
                found      <= 1'b1;
                lock_code  <= code;
                width      <= span_here;
                width_open <= !all_low;
              end else if (width_open) begin
                width      <= width_next;
                width_open <= !all_low;
              end

              codes_since_high <= all_high ? 8'd1 : span_here;

              if (code == last_code) begin
                state <= SWEEP_DONE;
                done  <= 1'b1;
              end else begin
                sample_index <= 8'd0;
                high_count   <= 8'd0;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
