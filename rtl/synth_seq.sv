// The sequencer trims the detector's RC by successive approximation, picks
// the range and the cap code by counting oscillator cycles against N, closes
// the loop on the centre tap, enables the outer taps and waits for lock. In
// lock it steps the cap code when vctrl sits outside the comparator window,
// and it restarts on loss of lock. A new ratio in lock is left to the tracker
// if it lies within one cap step, and otherwise searches the band again with
// the trim kept. While loss of reference freezes it, every code holds.

`timescale 1ns / 1ps

module synth_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        frozen,

    // configuration
    input  logic        enable,
    input  logic        centre_only,
    input  logic        band_override,
    input  logic [1:0]  range_override,
    input  logic [7:0]  cap_override,
    input  logic [19:0] ratio,
    input  logic [19:0] ratio_next,
    input  logic        ratio_take,

    // analog core
    input  logic        rcslow,
    input  logic        vchi,
    input  logic        vclo,
    input  logic [11:0] cnt,
    output logic [5:0]  trim,
    output logic [1:0]  range,
    output logic [7:0]  cap,
    output logic        preset,
    output logic        tapen,
    output logic        pd,
    output logic        cnten,
    output logic        cntclr,

    // lock detector
    input  logic        lock_seen,
    input  logic        slip,
    output logic        lock_run,

    // status
    output logic        locked,
    output logic        lol,
    output logic        calfail,
    output logic        synth_valid,
    output logic [3:0]  state,
    output logic [11:0] last_count
);

  // Trim polarity. A higher trim code gives a longer tau, and rcslow = 1 means
  // the replica is too slow, so the bit under test is cleared when rcslow
  // equals TRIM_CLEAR_ON.
  localparam logic TRIM_CLEAR_ON = 1'b1;

  localparam logic [3:0] IDLE     = 4'd0;
  localparam logic [3:0] TRIM     = 4'd1;
  localparam logic [3:0] RANGE    = 4'd2;
  localparam logic [3:0] CAP      = 4'd3;
  localparam logic [3:0] CENTRE   = 4'd4;
  localparam logic [3:0] TAPS     = 4'd5;
  localparam logic [3:0] LOCKED   = 4'd6;
  localparam logic [3:0] FAIL     = 4'd7;
  localparam logic [3:0] HOLDOVER = 4'd8;

  localparam int SETTLE_PERIODS = 2;
  localparam int RANGE_PERIODS = 16;
  localparam int CAP_PERIODS = 64;
  localparam int CENTRE_PERIODS = 64;
  localparam int LOCK_TIMEOUT = 512;
  localparam int TRACK_PERIODS = 256;

  // A tracking window steps cap when vclo outnumbers vchi by TRACK_NET of its
  // 256 periods, or the other way round. A run of 256 in a row waits for the
  // top of the modulator's ripple to leave the window (31 mV at 8.5), and a
  // count of one side alone steps on the wide ripple near a fraction of 0.1.
  localparam logic signed [9:0] TRACK_NET = 10'sd64;
  localparam logic [7:0] CAP_MIDDLE = 8'd128;

  // One cap step moves the band by roughly 1/256 of its frequency, so a new
  // ratio within 1/256 of the old one is left to the tracker.
  localparam int TRACK_REACH_SHIFT = 8;

  // count phases
  localparam logic [1:0] CLEAR = 2'd0;
  localparam logic [1:0] COUNT = 2'd1;
  localparam logic [1:0] READ  = 2'd2;
  localparam logic [1:0] WAIT  = 2'd3;

  // trim steps below the six code bits
  localparam logic [2:0] LOW_END  = 3'd7;
  localparam logic [2:0] HIGH_END = 3'd6;

  logic [1:0]  phase;
  logic [9:0]  timer;
  logic [2:0]  step;
  logic        low_end_slow;
  logic        retried;

  logic        rcslow_q, vchi_q, vclo_q;

  // range and cap search
  logic [1:0]  range_trial;
  logic [25:0] best_error;
  logic [1:0]  best_range;
  logic [7:0]  code_fast;
  logic        have_fast;
  logic [25:0] error_fast;
  logic [7:0]  code_slow;
  logic [25:0] error_slow;
  logic        extra;
  logic [23:0] count_target;
  logic [23:0] count_scaled;
  logic signed [25:0] count_error;
  logic signed [25:0] count_shortfall;
  logic [25:0] count_error_abs;
  logic [9:0]  count_periods;
  logic [7:0]  trial_next;

  // new ratio
  logic        ratio_took;
  logic        ratio_moved;
  logic        ratio_near;
  logic [20:0] ratio_lowest;
  logic [20:0] ratio_highest;
  logic        ratio_changed;
  logic        ratio_held;
  logic        trimmed;

  // tracking
  logic [7:0]  track_period;
  logic signed [9:0] track_net;
  logic signed [9:0] track_net_next;
  logic [8:0]  track_blank;

  // comparator samples
  // rcslow, vchi and vclo come from comparators clocked by ref's own phases.
  // They settle half a period before this edge, so one flop takes them.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {rcslow_q, vchi_q, vclo_q} <= '0;
    else
      {rcslow_q, vchi_q, vclo_q} <= {rcslow, vchi, vclo};

  // new ratio, held by the tracker or searched for
  // The test is made on the word that the mirror is about to hand over, so
  // that the sequencer reads two flops in the period the new ratio arrives.
  // Testing the delivered word against its predecessor fed every register's
  // enable through a 20-bit subtraction, which missed setup at the slow corner.
  // The tracker's reach is kept as registered bounds. They lag the ratio by a
  // period, and the mirror never takes two words within two periods.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio_lowest  <= '0;
      ratio_highest <= '0;
    end else begin
      ratio_lowest  <= 21'(ratio) - 21'(ratio >> TRACK_REACH_SHIFT);
      ratio_highest <= 21'(ratio) + 21'(ratio >> TRACK_REACH_SHIFT);
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio_took  <= 1'b0;
      ratio_moved <= 1'b0;
      ratio_near  <= 1'b0;
    end else begin
      ratio_took <= ratio_take;
      if (ratio_take) begin
        ratio_moved <= ratio_next != ratio;
        ratio_near  <= 21'(ratio_next) >= ratio_lowest && 21'(ratio_next) <= ratio_highest;
      end
    end

  assign ratio_changed = ratio_took && ratio_moved;
  assign ratio_held = state == LOCKED && ratio_near;
  assign trimmed = state == RANGE || state == CAP || state == CENTRE || state == TAPS
                   || state == LOCKED;

  // vclo periods less vchi periods in the tracking window, this one included
  assign track_net_next = track_net + (vclo_q ? 10'sd1 : 10'sd0) - (vchi_q ? 10'sd1 : 10'sd0);

  // count error in 2^-16 cycles per reference period, times 4 in the cap search
  assign count_periods = state == RANGE ? 10'(RANGE_PERIODS) : 10'(CAP_PERIODS);
  // The error and its negative are formed side by side, so that no negation
  // follows the subtraction on the path into the search (tight at the slow
  // corner). The stored errors are magnitudes for the same reason.
  // The count's length is applied to the target rather than to the count, so
  // the count enters the subtraction without a shift. The target is the ratio
  // for a 16-period count and four times the ratio for a 64-period one, so a
  // cap count's error is four times as large, which changes no comparison,
  // since errors are only compared within one search step. The target lags the
  // state and the ratio by a period. It is only read at the end of a count,
  // and a new ratio would have restarted the search by then.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count_target <= '0;
    else
      count_target <= state == RANGE ? {4'd0, ratio} : {2'd0, ratio, 2'd0};

  assign count_scaled = {cnt, 12'd0};
  assign count_error = $signed({2'b00, count_scaled}) - $signed({2'b00, count_target});
  assign count_shortfall = $signed({2'b00, count_target}) - $signed({2'b00, count_scaled});
  assign count_error_abs = count_error[25] ? 26'(count_shortfall) : 26'(count_error);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      phase        <= CLEAR;
      timer        <= '0;
      step         <= '0;
      low_end_slow <= 1'b0;
      retried      <= 1'b0;
      trim         <= 6'd32;
      range        <= 2'd1;
      cap          <= CAP_MIDDLE;
      preset       <= 1'b1;
      tapen        <= 1'b0;
      pd           <= 1'b1;
      cnten        <= 1'b0;
      cntclr       <= 1'b1;
      lock_run     <= 1'b0;
      locked       <= 1'b0;
      lol          <= 1'b0;
      calfail      <= 1'b0;
      synth_valid  <= 1'b0;
      last_count   <= '0;
      range_trial  <= '0;
      best_error   <= '0;
      best_range   <= '0;
      code_fast    <= '0;
      have_fast    <= 1'b0;
      error_fast   <= '0;
      code_slow    <= '0;
      error_slow   <= '0;
      extra        <= 1'b0;
      track_period <= '0;
      track_net    <= '0;
      track_blank  <= '0;
    end else if (frozen) begin
      // holdover keeps the codes, taps and preset, and stops the counter
      state    <= HOLDOVER;
      phase    <= CLEAR;
      timer    <= '0;
      cnten    <= 1'b0;
      cntclr   <= 1'b1;
      lock_run <= 1'b0;
      locked   <= 1'b0;
    end else if (!enable) begin
      state       <= IDLE;
      pd          <= 1'b1;
      preset      <= 1'b1;
      tapen       <= 1'b0;
      cnten       <= 1'b0;
      cntclr      <= 1'b1;
      lock_run    <= 1'b0;
      locked      <= 1'b0;
      lol         <= 1'b0;
      calfail     <= 1'b0;
      synth_valid <= 1'b0;
      retried     <= 1'b0;
    end else if (ratio_changed && !ratio_held && trimmed && !band_override) begin
      // search the band again for a new ratio, with vctrl preset and the trim kept
      state       <= RANGE;
      phase       <= WAIT;
      timer       <= '0;
      range       <= 2'd0;
      range_trial <= 2'd0;
      cap         <= CAP_MIDDLE;
      best_error  <= '1;
      preset      <= 1'b1;
      tapen       <= 1'b0;
      cnten       <= 1'b0;
      cntclr      <= 1'b1;
      lock_run    <= 1'b0;
      locked      <= 1'b0;
      synth_valid <= 1'b0;
      retried     <= 1'b0;
    end else if (state == IDLE || state == HOLDOVER || (ratio_changed && !ratio_held)) begin
      // start, or restart after holdover or on a new ratio
      state       <= TRIM;
      pd          <= 1'b0;
      preset      <= 1'b1;
      tapen       <= 1'b0;
      cnten       <= 1'b0;
      cntclr      <= 1'b1;
      lock_run    <= 1'b0;
      locked      <= 1'b0;
      synth_valid <= 1'b0;
      calfail     <= 1'b0;
      retried     <= state == IDLE ? retried : 1'b0;
      trim        <= '0;
      step        <= LOW_END;
      timer       <= '0;
    end else begin
      case (state)

        // tau trim, both ends first and then six bits, MSB first
        TRIM: begin
          timer <= timer + 1'b1;
          if (timer == 10'(SETTLE_PERIODS)) begin
            timer <= '0;
            case (step)
              LOW_END: begin
                low_end_slow <= rcslow_q;
                trim         <= 6'h3F;
                step         <= HIGH_END;
              end
              HIGH_END: begin
                if (rcslow_q == low_end_slow) begin
                  state   <= FAIL;
                  calfail <= 1'b1;
                end else begin
                  trim <= 6'h20;
                  step <= 3'd5;
                end
              end
              default: begin
                if (rcslow_q == TRIM_CLEAR_ON)
                  trim[step] <= 1'b0;
                if (step != 0) begin
                  trim[step-1] <= 1'b1;
                  step         <= step - 1'b1;
                end else if (band_override) begin
                  range <= range_override;
                  cap   <= cap_override;
                  state <= CENTRE;
                end else begin
                  range       <= 2'd0;
                  range_trial <= 2'd0;
                  cap         <= CAP_MIDDLE;
                  best_error  <= '1;
                  phase       <= CLEAR;
                  state       <= RANGE;
                end
              end
            endcase
          end
        end

        // range and cap counts, each cleared, counted and read
        RANGE, CAP: begin
          case (phase)
            WAIT: begin
              timer <= timer + 1'b1;
              if (timer == 10'(SETTLE_PERIODS - 1))
                phase <= CLEAR;
            end
            CLEAR: begin
              cntclr <= 1'b0;
              cnten  <= 1'b1;
              timer  <= '0;
              phase  <= COUNT;
            end
            COUNT: begin
              timer <= timer + 1'b1;
              if (timer == count_periods - 1'b1) begin
                cnten <= 1'b0;
                phase <= READ;
              end
            end
            READ: begin
              last_count <= cnt;
              cntclr     <= 1'b1;
              phase      <= CLEAR;
              if (state == RANGE) begin
                if (count_error_abs < best_error) begin
                  best_error <= count_error_abs;
                  best_range <= range_trial;
                end
                if (range_trial != 2'd3) begin
                  range_trial <= range_trial + 1'b1;
                  range       <= range_trial + 1'b1;
                end else begin
                  range     <= count_error_abs < best_error ? range_trial : best_range;
                  cap       <= CAP_MIDDLE;
                  step      <= 3'd7;
                  code_fast <= '0;
                  have_fast <= 1'b0;
                  code_slow <= '0;
                  extra     <= 1'b0;
                  state     <= CAP;
                end
              end else if (!extra) begin
                // a larger cap code is slower, so a fast count keeps the bit
                if (count_error > 0) begin
                  code_fast  <= cap;
                  have_fast  <= 1'b1;
                  error_fast <= count_error_abs;
                end else begin
                  code_slow  <= cap;
                  error_slow <= count_error_abs;
                end
                if (step != 0) begin
                  cap  <= trial_next;
                  step <= step - 1'b1;
                end else if (count_error > 0) begin
                  if (cap == 8'hFF) begin
                    // too fast at the slowest code
                    state   <= FAIL;
                    calfail <= 1'b1;
                  end else if (cap + 1'b1 == code_slow) begin
                    cap   <= nearer(cap, count_error_abs, code_slow, error_slow);
                    state <= CENTRE;
                    timer <= '0;
                  end else begin
                    // the code above was never counted
                    cap   <= cap + 1'b1;
                    extra <= 1'b1;
                  end
                end else if (!have_fast) begin
                  // every trial was slow, so the fastest code is counted last
                  cap   <= 8'd0;
                  extra <= 1'b1;
                end else begin
                  cap   <= nearer(code_fast, error_fast, cap, count_error_abs);
                  state <= CENTRE;
                  timer <= '0;
                end
              end else if (!have_fast) begin
                if (count_error < 0) begin
                  state   <= FAIL;
                  calfail <= 1'b1;
                end else begin
                  cap   <= nearer(8'd0, count_error_abs, code_slow, error_slow);
                  state <= CENTRE;
                  timer <= '0;
                end
              end else begin
                cap   <= nearer(code_fast, error_fast, cap, count_error_abs);
                state <= CENTRE;
                timer <= '0;
              end
            end
          endcase
        end

        // loop closed on the centre tap
        CENTRE: begin
          preset <= 1'b0;
          cntclr <= 1'b1;
          timer  <= timer + 1'b1;
          if (timer == 10'(CENTRE_PERIODS - 1)) begin
            tapen    <= !centre_only;
            lock_run <= 1'b1;
            timer    <= '0;
            state    <= TAPS;
          end
        end

        // outer taps on, lock detection running
        TAPS: begin
          tapen <= !centre_only;
          timer <= timer + 1'b1;
          if (lock_seen) begin
            state       <= LOCKED;
            locked      <= 1'b1;
            lol         <= 1'b0;
            retried     <= 1'b0;
            synth_valid <= 1'b1;
            track_period <= '0;
            track_net   <= '0;
            track_blank <= '0;
          end else if (timer == 10'(LOCK_TIMEOUT - 1)) begin
            lock_run <= 1'b0;
            if (retried) begin
              state   <= FAIL;
              calfail <= 1'b1;
            end else begin
              retried <= 1'b1;
              state   <= IDLE;
            end
          end
        end

        // tracking, with the trim frozen
        LOCKED: begin
          tapen <= !centre_only;
          if (slip) begin
            lol      <= 1'b1;
            locked   <= 1'b0;
            lock_run <= 1'b0;
            state    <= IDLE;
          end else if (track_blank != 0) begin
            track_blank <= track_blank - 1'b1;
          end else begin
            track_period <= track_period + 1'b1;
            track_net    <= track_net_next;
            if (track_period == 8'(TRACK_PERIODS - 1)) begin
              track_net <= '0;
              if (track_net_next <= -TRACK_NET) begin
                if (cap != 8'd0)
                  cap <= cap - 1'b1;
                track_blank <= 9'(TRACK_PERIODS - 1);
              end else if (track_net_next >= TRACK_NET) begin
                if (cap != 8'hFF)
                  cap <= cap + 1'b1;
                track_blank <= 9'(TRACK_PERIODS - 1);
              end
            end
          end
        end

        // failed, until ENABLE falls or a new ratio arrives
        default: begin
          cnten  <= 1'b0;
          cntclr <= 1'b1;
        end

      endcase
    end

  // next cap trial, the accepted code with the next bit set
  always_comb begin
    trial_next = (count_error > 0) ? cap : code_fast;
    trial_next[step - 1'b1] = 1'b1;
  end

  function automatic logic [7:0] nearer(input logic [7:0] fast_code,
                                        input logic [25:0] fast_error,
                                        input logic [7:0] slow_code,
                                        input logic [25:0] slow_error);
    return slow_error < fast_error ? slow_code : fast_code;
  endfunction

endmodule
