// Training sequencer: coarse and fine search, tracking, lock and its failures.
module train_sequencer #(
  parameter int SETTLE_CYCLES = 8,          // after a code change, before a count
  parameter int TRACK_CYCLES = 12500,       // 25 us
  parameter int HOLD_CYCLES = 500000        // 1 ms of LOCKED clears the retry count
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic [15:0] target,          // count at k = 8
  input  logic        ref_present,
  // FREQUENCY COUNTER
  output logic        meas_start,
  output logic        meas_long,
  output logic        meas_abort,
  input  logic        meas_ready,
  input  logic        meas_done,
  input  logic [15:0] meas_count,
  // LOOP FILTER
  input  logic [5:0]  fine,
  output logic        fine_load,
  output logic [5:0]  fine_load_code,
  output logic        window_clear,
  input  logic        balance_valid,
  input  logic        balanced,
  // TRAINING RESULT
  output logic [5:0]  coarse,
  output logic        prop_en,
  output logic        locked,
  output logic [2:0]  state,
  output logic [1:0]  fail_reason,
  output logic [3:0]  retries,
  output logic [15:0] ratio,           // fine codes per coarse step, 4 fraction bits
  output logic [15:0] recentres,
  output logic [15:0] lock_losses
);

  // STATES
  localparam logic [2:0] COARSE = 3'd0;
  localparam logic [2:0] FINE = 3'd1;
  localparam logic [2:0] TRACK = 3'd2;
  localparam logic [2:0] LOCKED = 3'd3;
  localparam logic [2:0] CAL_FAIL = 3'd4;

  localparam logic [1:0] REASON_NONE = 2'd0;
  localparam logic [1:0] REASON_RANGE = 2'd1;
  localparam logic [1:0] REASON_RETRIES = 2'd2;
  localparam logic [1:0] REASON_REFERENCE = 2'd3;

  localparam logic [1:0] STEP_SETTLE = 2'd0;
  localparam logic [1:0] STEP_MEASURE = 2'd1;
  localparam logic [1:0] STEP_DIVIDE = 2'd2;
  localparam logic [1:0] STEP_STOP = 2'd3;

  localparam logic [5:0] GUARD_LOW = 6'd8;
  localparam logic [5:0] GUARD_HIGH = 6'd55;
  localparam logic [3:0] SETTLE = 4'(SETTLE_CYCLES);

  // RATIO DIVIDER
  logic        divide_start;
  logic [15:0] dividend;
  logic [15:0] divisor;
  logic        divide_done;
  logic [15:0] quotient;

  divider u_divider (
    .clk(clk), .rst_n(rst_n), .start(divide_start), .dividend(dividend), .divisor(divisor),
    .busy(), .done(divide_done), .quotient(quotient)
  );

  // REGISTERS
  logic [1:0]  step, step_n;
  logic [3:0]  settle, settle_n;
  logic [2:0]  state_n;
  logic [5:0]  coarse_n;
  logic        climbing, climbing_n;
  logic        have_slow, have_slow_n;
  logic [5:0]  fast_code, fast_code_n;
  logic [5:0]  slow_code, slow_code_n;
  logic [15:0] fast_count, fast_count_n;
  logic [15:0] slow_count, slow_count_n;
  logic [2:0]  sar_bit, sar_bit_n;
  logic        fine_retry, fine_retry_n;
  logic        ratio_phase, ratio_phase_n;
  logic [5:0]  fine_result, fine_result_n;
  logic [5:0]  saved_coarse, saved_coarse_n;
  logic [15:0] count_middle, count_middle_n;
  logic [15:0] fine_step, fine_step_n;        // count change over the first fine step
  logic [18:0] timer, timer_n;                // TRACK time-out, then LOCKED hold
  logic        hold_done, hold_done_n;
  logic [1:0]  fail_reason_n;
  logic [3:0]  retries_n;
  logic [15:0] ratio_n;
  logic [15:0] recentres_n;
  logic [15:0] lock_losses_n;

  // DECISION TERMS
  logic [15:0] target_short;     // k = 5
  logic [15:0] compare_target;
  logic [16:0] compare_difference;
  logic        at_or_above;
  logic        above_short;
  logic [15:0] error_ones;       // |count - target|, one less below the target
  logic        error_within;     // error <= TARGET / 2048
  logic        error_beyond;     // error > TARGET / 512
  logic        in_guard;
  logic [6:0]  shift_codes;      // rounded ratio
  logic [16:0] ratio_rounded;
  logic [6:0]  recentre_up;
  logic [6:0]  recentre_down;
  logic [5:0]  recentre_up_code;
  logic [5:0]  recentre_down_code;
  logic        go_coarse;
  logic        lock_lost;
  logic        bracket;
  logic [5:0]  bracket_fast;
  logic [5:0]  bracket_slow;
  logic [15:0] bracket_fast_count;
  logic [15:0] bracket_slow_count;
  logic [15:0] other_difference;
  logic        nearer_fast;
  logic        enter_fine;
  logic [5:0]  fine_coarse;
  logic [5:0]  kept;
  logic [16:0] middle_step;
  logic [15:0] count_difference; // |count - count_middle|

  assign target_short = target >> 3;
  assign compare_target = (state == COARSE) ? target_short : target;
  assign compare_difference = {1'b0, meas_count} - {1'b0, compare_target};
  assign at_or_above = !compare_difference[16];
  assign above_short = at_or_above && compare_difference[15:0] != '0;

  // TRACK and LOCKED compare with the target itself. Below it, the one's complement of the
  // difference is the error less one, so the small comparisons take that one back.
  assign error_ones = compare_difference[15:0] ^ {16{compare_difference[16]}};
  assign error_within = error_ones[15:5] == '0
                        && (error_ones[4:0] < target[15:11]
                            || (at_or_above && error_ones[4:0] == target[15:11]));
  assign error_beyond = error_ones[15:7] != '0 || error_ones[6:0] > target[15:9]
                        || (!at_or_above && error_ones[6:0] == target[15:9]);

  assign in_guard = (fine >= GUARD_LOW) && (fine <= GUARD_HIGH);
  assign ratio_rounded = {1'b0, ratio} + 17'd8;
  assign shift_codes = (ratio_rounded[16:4] > 13'd63) ? 7'd63 : ratio_rounded[10:4];
  assign recentre_up = {1'b0, fine} + shift_codes;
  assign recentre_down = {1'b0, fine} - shift_codes;
  assign recentre_up_code = recentre_up[5:0];
  assign recentre_down_code = recentre_down[5:0];
  assign meas_long = (state != COARSE);
  assign middle_step = {1'b0, meas_count} - {1'b0, count_middle};
  assign count_difference = middle_step[16] ? 16'(-middle_step[15:0]) : middle_step[15:0];
  assign dividend = {(count_difference[15:8] != '0) ? 8'd255 : count_difference[7:0], 8'd0};
  assign divisor = fine_step;

  // NEARER BRACKET END
  // The count just taken is the fast end when it is at or above TARGET / 8 and the slow end
  // otherwise, so only the other end's difference needs its own subtraction.
  assign other_difference = (at_or_above ? target_short : fast_count)
                            - (at_or_above ? slow_count : target_short);
  assign nearer_fast = at_or_above ? compare_difference[15:0] <= other_difference
                                   : other_difference <= 16'(-compare_difference[15:0]);

  always_comb begin
    step_n = step;
    settle_n = settle;
    state_n = state;
    coarse_n = coarse;
    climbing_n = climbing;
    have_slow_n = have_slow;
    fast_code_n = fast_code;
    slow_code_n = slow_code;
    fast_count_n = fast_count;
    slow_count_n = slow_count;
    sar_bit_n = sar_bit;
    fine_retry_n = fine_retry;
    ratio_phase_n = ratio_phase;
    fine_result_n = fine_result;
    saved_coarse_n = saved_coarse;
    count_middle_n = count_middle;
    fine_step_n = fine_step;
    timer_n = timer;
    hold_done_n = hold_done;
    fail_reason_n = fail_reason;
    retries_n = retries;
    ratio_n = ratio;
    recentres_n = recentres;
    lock_losses_n = lock_losses;

    meas_start = 1'b0;
    meas_abort = 1'b0;
    fine_load = 1'b0;
    fine_load_code = fine;
    window_clear = 1'b0;
    divide_start = 1'b0;
    go_coarse = 1'b0;
    lock_lost = 1'b0;
    bracket = 1'b0;
    bracket_fast = fast_code;
    bracket_slow = slow_code;
    bracket_fast_count = fast_count;
    bracket_slow_count = slow_count;
    enter_fine = 1'b0;
    fine_coarse = coarse;
    kept = fine;

    case (step)
      STEP_SETTLE: begin
        if (settle != 4'd0) begin
          settle_n = settle - 4'd1;
        end else if (meas_ready) begin
          meas_start = 1'b1;
          step_n = STEP_MEASURE;
        end
      end

      STEP_MEASURE: begin
        if (meas_done) begin
          step_n = STEP_SETTLE;
          settle_n = SETTLE;
          case (state)
            // COARSE: climb by 4 codes, then bisect the last step
            COARSE: begin
              if (climbing) begin
                if (at_or_above) begin
                  if (!have_slow) begin
                    if (above_short) begin
                      state_n = CAL_FAIL;
                      fail_reason_n = REASON_RANGE;
                      step_n = STEP_STOP;
                    end else begin
                      enter_fine = 1'b1;
                    end
                  end else begin
                    bracket = 1'b1;
                    bracket_fast = coarse;
                    bracket_fast_count = meas_count;
                  end
                end else if (coarse == 6'd0) begin
                  state_n = CAL_FAIL;
                  fail_reason_n = REASON_RANGE;
                  step_n = STEP_STOP;
                end else begin
                  have_slow_n = 1'b1;
                  slow_code_n = coarse;
                  slow_count_n = meas_count;
                  coarse_n = (coarse >= 6'd4) ? coarse - 6'd4 : 6'd0;
                end
              end else begin
                bracket = 1'b1;
                if (at_or_above) begin
                  bracket_fast = coarse;
                  bracket_fast_count = meas_count;
                end else begin
                  bracket_slow = coarse;
                  bracket_slow_count = meas_count;
                end
              end

              if (bracket) begin
                climbing_n = 1'b0;
                fast_code_n = bracket_fast;
                slow_code_n = bracket_slow;
                fast_count_n = bracket_fast_count;
                slow_count_n = bracket_slow_count;
                if (bracket_slow - bracket_fast > 6'd1) begin
                  coarse_n = 6'((7'(bracket_fast) + 7'(bracket_slow)) >> 1);
                end else begin
                  enter_fine = 1'b1;
                  fine_coarse = nearer_fast ? bracket_fast : bracket_slow;
                end
              end

              if (enter_fine) begin
                state_n = FINE;
                coarse_n = fine_coarse;
                fine_load = 1'b1;
                fine_load_code = 6'd32;
                sar_bit_n = 3'd5;
                fine_retry_n = 1'b0;
                ratio_phase_n = 1'b0;
              end
            end

            // FINE: 6-step search, one retry a coarse step over, then the ratio
            FINE: begin
              if (!ratio_phase) begin
                kept = at_or_above ? fine : fine & ~(6'd1 << sar_bit);
                if (sar_bit == 3'd5) count_middle_n = meas_count;
                if (sar_bit == 3'd4) fine_step_n = count_difference;
                if (sar_bit != 3'd0) begin
                  fine_load = 1'b1;
                  fine_load_code = kept | (6'd1 << (sar_bit - 3'd1));
                  sar_bit_n = sar_bit - 3'd1;
                end else if (kept < GUARD_LOW || kept > GUARD_HIGH) begin
                  // Fine near the fast end means the coarse bank is too slow: one unit off.
                  if (!fine_retry && (kept < GUARD_LOW ? coarse != 6'd0 : coarse != 6'd63)) begin
                    coarse_n = (kept < GUARD_LOW) ? coarse - 6'd1 : coarse + 6'd1;
                    fine_retry_n = 1'b1;
                    fine_load = 1'b1;
                    fine_load_code = 6'd32;
                    sar_bit_n = 3'd5;
                  end else begin
                    go_coarse = 1'b1;
                  end
                end else begin
                  fine_result_n = kept;
                  saved_coarse_n = coarse;
                  coarse_n = (coarse != 6'd0) ? coarse - 6'd1 : coarse + 6'd1;
                  fine_load = 1'b1;
                  fine_load_code = 6'd32;
                  ratio_phase_n = 1'b1;
                end
              end else begin
                coarse_n = saved_coarse;
                fine_load = 1'b1;
                fine_load_code = fine_result;
                divide_start = 1'b1;
                step_n = STEP_DIVIDE;
              end
            end

            TRACK: begin
              settle_n = 4'd0;
              if (error_within && in_guard && balance_valid && balanced) begin
                state_n = LOCKED;
                timer_n = '0;
                hold_done_n = 1'b0;
              end
            end

            LOCKED: begin
              settle_n = 4'd0;
              if (error_beyond) begin
                go_coarse = 1'b1;
                lock_lost = 1'b1;
              end
            end

            default: step_n = STEP_STOP;
          endcase
        end
      end

      STEP_DIVIDE: begin
        if (divide_done) begin
          ratio_n = quotient;
          state_n = TRACK;
          timer_n = '0;
          window_clear = 1'b1;
          settle_n = 4'd0;
          step_n = STEP_SETTLE;
        end
      end

      default: ;
    endcase

    // TRACK TIME-OUT
    if (state == TRACK && state_n == TRACK) begin
      if (timer == 19'(TRACK_CYCLES - 1)) go_coarse = 1'b1;
      else timer_n = timer + 19'd1;
    end

    // HITLESS RE-CENTRE
    // Coarse moves one unit and fine the measured equivalent the other way on the same edge.
    if (state == LOCKED && !go_coarse && !in_guard) begin
      if (fine < GUARD_LOW && coarse != 6'd0 && recentre_up <= 7'(GUARD_HIGH)) begin
        coarse_n = coarse - 6'd1;
        fine_load = 1'b1;
        fine_load_code = recentre_up_code;
        if (recentres != 16'hFFFF) recentres_n = recentres + 16'd1;
      end else if (fine > GUARD_HIGH && coarse != 6'd63 && shift_codes <= 7'(fine)
                   && recentre_down >= 7'(GUARD_LOW)) begin
        coarse_n = coarse + 6'd1;
        fine_load = 1'b1;
        fine_load_code = recentre_down_code;
        if (recentres != 16'hFFFF) recentres_n = recentres + 16'd1;
      end else begin
        go_coarse = 1'b1;
        lock_lost = 1'b1;
      end
    end

    // RETRY COUNT CLEAR
    if (state == LOCKED && !hold_done) begin
      if (timer == 19'(HOLD_CYCLES - 1)) begin
        retries_n = 4'd0;
        hold_done_n = 1'b1;
      end else begin
        timer_n = timer + 19'd1;
      end
    end

    // RETURN TO COARSE
    if (go_coarse) begin
      meas_start = 1'b0;
      meas_abort = 1'b1;
      if (lock_lost && lock_losses != 16'hFFFF) lock_losses_n = lock_losses + 16'd1;
      retries_n = retries + 4'd1;
      if (retries >= 4'd2) begin
        state_n = CAL_FAIL;
        fail_reason_n = REASON_RETRIES;
        step_n = STEP_STOP;
      end else begin
        state_n = COARSE;
        coarse_n = 6'd63;
        fine_load = 1'b1;
        fine_load_code = 6'd32;
        climbing_n = 1'b1;
        have_slow_n = 1'b0;
        settle_n = SETTLE;
        step_n = STEP_SETTLE;
      end
    end

    // MISSING REFERENCE
    if (!ref_present && state != CAL_FAIL) begin
      meas_start = 1'b0;
      meas_abort = 1'b1;
      state_n = CAL_FAIL;
      fail_reason_n = REASON_REFERENCE;
      step_n = STEP_STOP;
    end

    // RESTART
    if (restart) begin
      meas_start = 1'b0;
      meas_abort = 1'b1;
      state_n = COARSE;
      fail_reason_n = REASON_NONE;
      retries_n = 4'd0;
      coarse_n = 6'd63;
      fine_load = 1'b1;
      fine_load_code = 6'd32;
      climbing_n = 1'b1;
      have_slow_n = 1'b0;
      settle_n = SETTLE;
      step_n = STEP_SETTLE;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= STEP_SETTLE;
      settle <= SETTLE;
      state <= COARSE;
      coarse <= 6'd63;
      climbing <= 1'b1;
      have_slow <= 1'b0;
      fail_reason <= REASON_NONE;
      retries <= '0;
      ratio <= '0;
      recentres <= '0;
      lock_losses <= '0;
      prop_en <= 1'b0;
      locked <= 1'b0;
    end else begin
      step <= step_n;
      settle <= settle_n;
      state <= state_n;
      coarse <= coarse_n;
      climbing <= climbing_n;
      have_slow <= have_slow_n;
      fail_reason <= fail_reason_n;
      retries <= retries_n;
      ratio <= ratio_n;
      recentres <= recentres_n;
      lock_losses <= lock_losses_n;
      prop_en <= (state_n == TRACK) || (state_n == LOCKED);
      locked <= (state_n == LOCKED);
    end
  end

  // Search, ratio and timer registers are written on entry to the state that reads them, so
  // they have no reset.
  always_ff @(posedge clk) begin
    fast_code <= fast_code_n;
    slow_code <= slow_code_n;
    fast_count <= fast_count_n;
    slow_count <= slow_count_n;
    sar_bit <= sar_bit_n;
    fine_retry <= fine_retry_n;
    ratio_phase <= ratio_phase_n;
    fine_result <= fine_result_n;
    saved_coarse <= saved_coarse_n;
    count_middle <= count_middle_n;
    fine_step <= fine_step_n;
    timer <= timer_n;
    hold_done <= hold_done_n;
  end

endmodule
