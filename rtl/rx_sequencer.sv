// Offset calibration, PRBS lock and threshold training of the slice.
module rx_sequencer #(
  parameter int unsigned PipeWords = 4  // words from a code register to the checker's output
) (
  input  logic            clk_i,
  input  logic            rst_ni,

  input  logic            start_i,
  input  logic            margin_busy_i,

  // CONFIGURATION
  input  logic [15:0]     cal_timeout_i,
  input  logic [15:0]     lock_timeout_i,
  input  logic [15:0]     train_timeout_i,
  input  logic [7:0]      cal_words_i,
  input  logic [7:0]      train_words_i,
  input  logic [7:0]      settle_words_i,
  input  logic [7:0]      lock_words_i,
  input  logic [3:0]      cal_reversals_i,
  input  logic [3:0]      train_reversals_i,
  input  logic [7:0]      h1_reset_i,
  input  logic [7:0]      h1_step_i,       // lock search step, 0 for one attempt
  input  logic [7:0]      dlev_reset_i,
  output logic [7:0]      lock_words_o,

  // CODE OVERRIDES
  input  logic            trim_we_i,
  input  logic [3:0][6:0] trim_wd_i,
  input  logic            thr_e_we_i,
  input  logic            thr_o_we_i,
  input  logic [1:0][7:0] thr_wd_i,      // H then L of the written phase

  // CHECKER
  input  logic [31:0]     word_i,
  input  logic [31:0]     expected_i,
  input  logic            expected_prev_i,
  input  logic            lock_i,
  output logic            prbs_clear_o,
  output logic            count_clear_o,   // clears the error count and keeps lock

  // STATUS
  output logic            running_o,
  output logic [2:0]      state_o,
  output logic            done_o,
  output logic            fail_o,
  output logic [2:0]      cause_o,
  output logic [1:0]      slicer_o,
  output logic [15:0]     cycles_o,
  output logic [3:0][7:0] level_o,       // s_e, d_e, s_o, d_o

  // SLICE
  output logic            cal_o,
  output logic [1:0]      force_e_o,
  output logic [1:0]      force_o_o,
  output logic [3:0][6:0] trim_o,        // eh, el, oh, ol
  output logic [3:0][7:0] thr_o          // eh, el, oh, ol
);

  typedef enum logic [2:0] {
    StIdle       = 3'd0,
    StCalLowEnd  = 3'd1,
    StCalHighEnd = 3'd2,
    StCalTrack   = 3'd3,
    StLock       = 3'd4,
    StTrain      = 3'd5,
    StHold       = 3'd6,
    StFail       = 3'd7
  } state_e;

  typedef enum logic [2:0] {
    PhSettle  = 3'd0,
    PhMeasure = 3'd1,
    PhDecide  = 3'd2,
    PhClear   = 3'd3,
    PhWait    = 3'd4,
    PhRelease = 3'd5
  } phase_e;

  localparam logic [1:0] DensityLow  = 2'd0;  // under 10% ones
  localparam logic [1:0] DensityHigh = 2'd1;  // over 90% ones
  localparam logic [1:0] DensityMid  = 2'd2;

  localparam logic [2:0] CauseNone         = 3'd0;
  localparam logic [2:0] CausePolarity     = 3'd1;
  localparam logic [2:0] CauseOffsetRange  = 3'd2;
  localparam logic [2:0] CauseNotQuiet     = 3'd3;
  localparam logic [2:0] CauseCalTimeout   = 3'd4;
  localparam logic [2:0] CauseNoLock       = 3'd5;
  localparam logic [2:0] CauseThrRange     = 3'd6;
  localparam logic [2:0] CauseTrainTimeout = 3'd7;

  localparam logic [6:0] TrimMax  = 7'sd63;
  localparam logic [6:0] TrimMin  = -7'sd63;
  localparam logic [7:0] LevelMax = 8'sd127;
  localparam logic [7:0] LevelMin = -8'sd127;
  // one more word for the registered word values
  localparam logic [8:0] Pipe     = 9'(PipeWords + 1);

  // HELPERS
  function automatic logic [4:0] count16(input logic [15:0] bits);
    logic [4:0] count;
    count = '0;
    for (int n = 0; n < 16; n++) begin
      count = count + {4'b0, bits[n]};
    end
    return count;
  endfunction

  function automatic logic [7:0] at_least_one(input logic [7:0] value);
    return (value == '0) ? 8'd1 : value;
  endfunction

  function automatic logic [3:0] at_least_one4(input logic [3:0] value);
    return (value == '0) ? 4'd1 : value;
  endfunction

  function automatic logic [7:0] level_sat(input logic signed [8:0] value);
    if (value > 9'sd127) begin
      return LevelMax;
    end else if (value < -9'sd127) begin
      return LevelMin;
    end
    return 8'(value);
  endfunction

  // Mean of two level pairs given as sums of their two codes; halves round away from zero.
  function automatic logic [7:0] level_mean(input logic signed [8:0] first_pair,
                                            input logic signed [8:0] second_pair);
    logic signed [9:0] total;
    logic        [9:0] magnitude;
    logic        [7:0] quarter;
    total     = 10'(first_pair) + 10'(second_pair);
    magnitude = (total < 0) ? 10'(-total) : 10'(total);
    quarter   = 8'((magnitude + 10'd2) >> 2);
    return (total < 0) ? -quarter : quarter;
  endfunction

  function automatic logic [1:0] density(input logic [11:0] ones, input logic [7:0] words);
    logic [15:0] ones_x10;
    logic [15:0] total;
    logic [15:0] total_x9;
    ones_x10 = {1'b0, ones, 3'b0} + {3'b0, ones, 1'b0};
    total    = {4'b0, words, 4'b0};
    total_x9 = {1'b0, words, 7'b0} + {4'b0, words, 4'b0};
    if (ones_x10 > total_x9) begin
      return DensityHigh;
    end else if (ones_x10 < total) begin
      return DensityLow;
    end
    return DensityMid;
  endfunction

  function automatic logic [2:0] end_cause(input logic [1:0] low_end, input logic [1:0] high_end);
    if (low_end == DensityMid || high_end == DensityMid) begin
      return CauseNotQuiet;
    end else if (low_end == DensityHigh && high_end == DensityLow) begin
      return CauseNone;
    end else if (low_end == DensityLow && high_end == DensityHigh) begin
      return CausePolarity;
    end
    return CauseOffsetRange;
  endfunction

  // REGISTERS
  state_e           state_q, state_d;
  phase_e           phase_q, phase_d;
  logic             pair_q, pair_d;                // 0 H slicers, 1 L slicers
  logic [8:0]       count_q, count_d;
  logic [15:0]      timer_q, timer_d;
  logic [15:0]      cycles_q, cycles_d;
  logic [2:0]       cause_q, cause_d;
  logic [1:0]       slicer_q, slicer_d;
  logic             done_q, done_d;
  logic             fail_q, fail_d;
  logic             clear_q, clear_d;
  logic             cal_q, cal_d;
  logic [1:0]       force_q, force_d;
  logic [3:0][6:0]  trim_q, trim_d;
  logic [3:0][7:0]  thr_q, thr_d;
  logic [3:0][7:0]  level_q, level_d;
  logic [7:0]       search_h1_q, search_h1_d;     // h1 of the present lock attempt

  // sampled configuration
  logic [15:0]      cal_timeout_q, lock_timeout_q, train_timeout_q;
  logic [7:0]       cal_words_q, train_words_q, settle_words_q, lock_words_q;
  logic [3:0]       cal_reversals_q, train_reversals_q;
  logic [7:0]       h1_q, h1_step_q, dlev_q;

  // word values and window sums, one a phase
  logic [1:0][5:0]  word_value_q;
  logic [1:0][12:0] sum_q, sum_d;

  // calibration, one a phase
  logic [1:0][1:0]  low_end_q, low_end_d;
  logic [1:0]       trim_up_q, trim_up_d;
  logic [1:0]       trim_moved_q, trim_moved_d;
  logic [1:0]       trim_stopped_q, trim_stopped_d;
  logic [1:0][3:0]  trim_reversals_q, trim_reversals_d;
  logic [1:0][6:0]  trim_last_code_q, trim_last_code_d;
  logic [1:0][12:0] trim_last_imbalance_q, trim_last_imbalance_d;  // |ones - zeros|

  // training, one a level
  logic             class_q, class_d;              // 0 s window, 1 d window
  logic [3:0]       level_up_q, level_up_d;
  logic [3:0]       level_moved_q, level_moved_d;
  logic [3:0]       level_frozen_q, level_frozen_d;
  logic [3:0][3:0]  level_reversals_q, level_reversals_d;
  logic [3:0][8:0]  level_pair_q, level_pair_d;   // sum of the two codes a level dithers between

  // WORD VALUES
  logic [31:0]      previous;
  logic [31:0]      in_class;
  logic [1:0][5:0]  word_value;
  logic [1:0][12:0] sum_next;

  assign previous = {expected_i[30:0], expected_prev_i};
  assign in_class = class_q ? (previous & ~expected_i) : (previous & expected_i);

  always_comb begin
    for (int p = 0; p < 2; p++) begin
      logic [15:0] phase_bits;
      logic [15:0] class_bits;
      logic [4:0]  ones;
      logic [4:0]  members;
      for (int n = 0; n < 16; n++) begin
        phase_bits[n] = word_i[2 * n + p];
        class_bits[n] = in_class[2 * n + p];
      end
      ones    = count16(phase_bits & class_bits);
      members = count16(class_bits);

      // Calibration counts ones. Training adds +1 for every 1 and -1 for
      // every 0 of the window's class.
      if (state_q == StTrain) begin
        word_value[p] = {ones, 1'b0} - {1'b0, members};
      end else begin
        word_value[p] = {1'b0, count16(phase_bits)};
      end
    end
  end

  always_comb begin
    for (int p = 0; p < 2; p++) begin
      logic signed [12:0] sum;
      logic signed [5:0]  value;
      logic signed [13:0] wide;
      sum   = sum_q[p];
      value = word_value_q[p];
      wide  = 14'(sum) + 14'(value);
      if (wide > 14'sd4095) begin
        sum_next[p] = 13'sd4095;
      end else if (wide < -14'sd4095) begin
        sum_next[p] = -13'sd4095;
      end else begin
        sum_next[p] = 13'(wide);
      end
    end
  end

  // WINDOW TIMING
  // A window's codes are decided one word after its last word is summed, from
  // the registered sums, to keep the ones counts and the sum out of the
  // decision's path.
  logic [8:0] settle_len;
  logic [7:0] measure_len;
  logic       settle_end;
  logic       measure_end;
  logic       decide;
  logic       release_end;

  assign settle_len  = {1'b0, settle_words_q} + Pipe;
  assign measure_len = (state_q == StTrain) ? train_words_q : cal_words_q;
  assign settle_end  = (phase_q == PhSettle) && (count_q + 9'd1 >= settle_len);
  assign measure_end = (phase_q == PhMeasure) && (count_q + 9'd1 >= {1'b0, measure_len});
  assign decide      = (phase_q == PhDecide);
  assign release_end = (phase_q == PhRelease) && (count_q >= settle_len);

  // NEXT STATE
  logic       running;
  logic       timeout;

  always_comb begin
    case (state_q)
      StCalLowEnd, StCalHighEnd, StCalTrack: timeout = {1'b0, timer_q} + 17'd1 >= {1'b0, cal_timeout_q};
      StLock:                                timeout = {1'b0, timer_q} + 17'd1 >= {1'b0, lock_timeout_q};
      StTrain:                               timeout = {1'b0, timer_q} + 17'd1 >= {1'b0, train_timeout_q};
      default:                               timeout = 1'b0;
    endcase
  end

  assign running = (state_q != StIdle) && (state_q != StHold) && (state_q != StFail);

  // another lock attempt is left while h1 is short of full scale
  logic lock_retry;
  assign lock_retry = (state_q == StLock) && (h1_step_q != '0) && ($signed(search_h1_q) < $signed(LevelMax));

  always_comb begin
    state_d               = state_q;
    phase_d               = phase_q;
    pair_d                = pair_q;
    count_d               = count_q;
    timer_d               = timer_q;
    cycles_d              = cycles_q;
    cause_d               = cause_q;
    slicer_d              = slicer_q;
    done_d                = done_q;
    fail_d                = fail_q;
    clear_d               = 1'b0;
    cal_d                 = cal_q;
    force_d               = force_q;
    trim_d                = trim_q;
    thr_d                 = thr_q;
    level_d               = level_q;
    search_h1_d           = search_h1_q;
    sum_d                 = sum_q;
    low_end_d             = low_end_q;
    trim_up_d             = trim_up_q;
    trim_moved_d          = trim_moved_q;
    trim_stopped_d        = trim_stopped_q;
    trim_reversals_d      = trim_reversals_q;
    trim_last_code_d      = trim_last_code_q;
    trim_last_imbalance_d = trim_last_imbalance_q;
    class_d               = class_q;
    level_up_d            = level_up_q;
    level_moved_d         = level_moved_q;
    level_frozen_d        = level_frozen_q;
    level_reversals_d     = level_reversals_q;
    level_pair_d          = level_pair_q;

    // code overrides
    if (trim_we_i) begin
      trim_d = trim_wd_i;
    end
    for (int j = 0; j < 2; j++) begin
      if (thr_e_we_i) begin
        thr_d[j] = thr_wd_i[j];
      end
      if (thr_o_we_i) begin
        thr_d[2 + j] = thr_wd_i[j];
      end
    end

    // window counters
    if (running) begin
      timer_d  = timer_q + 16'd1;
      cycles_d = (cycles_q == '1) ? cycles_q : cycles_q + 16'd1;
      if (phase_q == PhSettle) begin
        if (settle_end) begin
          phase_d = PhMeasure;
          count_d = '0;
        end else begin
          count_d = count_q + 9'd1;
        end
      end else if (phase_q == PhMeasure) begin
        sum_d = sum_next;
        if (measure_end) begin
          phase_d = PhDecide;
          count_d = '0;
        end else begin
          count_d = count_q + 9'd1;
        end
      end else if (phase_q == PhRelease) begin
        count_d = count_q + 9'd1;
      end
    end

    case (state_q)
      StIdle, StHold, StFail: begin
        if (start_i && !margin_busy_i) begin
          state_d   = StCalLowEnd;
          phase_d   = PhSettle;
          pair_d    = 1'b0;
          count_d   = '0;
          timer_d   = '0;
          cycles_d  = '0;
          cause_d   = CauseNone;
          slicer_d  = '0;
          done_d    = 1'b0;
          fail_d    = 1'b0;
          cal_d     = 1'b1;
          force_d   = 2'b10;
          trim_d[0] = TrimMin;
          trim_d[2] = TrimMin;
          // thresholds at zero, so that the trim nulls the slicer's own offset
          thr_d     = '0;
          level_d   = '0;
          sum_d     = '0;
        end
      end

      // OFFSET CALIBRATION
      StCalLowEnd: begin
        if (decide) begin
          for (int p = 0; p < 2; p++) begin
            low_end_d[p] = density(12'(sum_q[p]), cal_words_q);
            trim_d[2 * p + int'(pair_q)] = TrimMax;
          end
          state_d = StCalHighEnd;
          phase_d = PhSettle;
          count_d = '0;
          sum_d   = '0;
        end
      end

      StCalHighEnd: begin
        if (decide) begin
          logic [2:0] cause;
          logic [1:0] slicer;
          cause  = CauseNone;
          slicer = '0;
          // odd first, so that a cause of the even slicer wins
          for (int p = 1; p >= 0; p--) begin
            logic [2:0] phase_cause;
            phase_cause = end_cause(low_end_q[p], density(12'(sum_q[p]), cal_words_q));
            if (phase_cause != CauseNone) begin
              cause  = phase_cause;
              slicer = 2'(2 * p) | {1'b0, pair_q};
            end
            trim_d[2 * p + int'(pair_q)] = '0;
          end
          if (cause != CauseNone) begin
            trim_d   = trim_q;
            state_d  = StFail;
            cal_d    = 1'b0;
            force_d  = 2'b00;
            done_d   = 1'b0;
            fail_d   = 1'b1;
            cause_d  = cause;
            slicer_d = slicer;
          end else begin
            state_d          = StCalTrack;
            phase_d          = PhSettle;
            count_d          = '0;
            sum_d            = '0;
            trim_moved_d     = '0;
            trim_stopped_d   = '0;
            trim_reversals_d = '0;
          end
        end
      end

      StCalTrack: begin
        if (decide) begin
          for (int p = 0; p < 2; p++) begin
            logic [12:0] twice_ones;
            logic [12:0] total;
            logic [12:0] imbalance;
            logic        up;
            logic        reversal;
            logic [6:0]  code;
            twice_ones = {12'(sum_q[p]), 1'b0};
            total      = {1'b0, cal_words_q, 4'b0};
            up         = twice_ones > total;
            imbalance  = up ? twice_ones - total : total - twice_ones;
            code       = trim_q[2 * p + int'(pair_q)];
            reversal   = trim_moved_q[p] && (up != trim_up_q[p]);
            if (!trim_stopped_q[p]) begin
              if (reversal && ({1'b0, trim_reversals_q[p]} + 5'd1 >= {1'b0, cal_reversals_q})) begin
                trim_stopped_d[p] = 1'b1;
                // keep the better code of the last pair, the current one on a tie
                if (trim_last_imbalance_q[p] < imbalance) begin
                  trim_d[2 * p + int'(pair_q)] = trim_last_code_q[p];
                end else begin
                  trim_d[2 * p + int'(pair_q)] = code;
                end
              end else begin
                if (up) begin
                  trim_d[2 * p + int'(pair_q)] = (code == TrimMax) ? code : code + 7'd1;
                end else begin
                  trim_d[2 * p + int'(pair_q)] = (code == TrimMin) ? code : code - 7'd1;
                end
                trim_up_d[p]             = up;
                trim_moved_d[p]          = 1'b1;
                trim_reversals_d[p]      = trim_reversals_q[p] + {3'b0, reversal};
                trim_last_code_d[p]      = code;
                trim_last_imbalance_d[p] = imbalance;
              end
            end
          end

          phase_d = PhSettle;
          count_d = '0;
          sum_d   = '0;
          if (trim_stopped_d == 2'b11 && !pair_q) begin
            state_d   = StCalLowEnd;
            pair_d    = 1'b1;
            timer_d   = '0;
            force_d   = 2'b01;
            trim_d[1] = TrimMin;
            trim_d[3] = TrimMin;
          end else if (trim_stopped_d == 2'b11) begin
            state_d     = StLock;
            timer_d     = '0;
            cal_d       = 1'b0;
            force_d     = 2'b00;
            search_h1_d = level_sat(9'($signed(h1_q)));
            for (int p = 0; p < 2; p++) begin
              thr_d[2 * p]     = search_h1_d;
              thr_d[2 * p + 1] = -search_h1_d;
            end
          end
        end
      end

      // PRBS LOCK
      StLock: begin
        if (phase_q == PhSettle && settle_end) begin
          phase_d = PhClear;
          clear_d = 1'b1;
        end else if (phase_q == PhClear) begin
          // the checker drops its lock at the end of this cycle
          phase_d = PhWait;
        end else if (phase_q == PhWait && lock_i) begin
          state_d           = StTrain;
          phase_d           = PhSettle;
          count_d           = '0;
          timer_d           = '0;
          sum_d             = '0;
          force_d           = 2'b10;
          class_d           = 1'b0;
          level_moved_d     = '0;
          level_frozen_d    = '0;
          level_reversals_d = '0;
          // training starts from the h1 that locked
          for (int p = 0; p < 2; p++) begin
            level_d[2 * p]     = level_sat(9'($signed(search_h1_q)) + 9'($signed(dlev_q)));
            level_d[2 * p + 1] = level_sat(9'($signed(search_h1_q)) - 9'($signed(dlev_q)));
            thr_d[2 * p]       = level_d[2 * p];
          end
        end
      end

      // THRESHOLD TRAINING
      StTrain: begin
        if (phase_q == PhRelease) begin
          for (int p = 0; p < 2; p++) begin
            thr_d[2 * p]     = level_mean(level_pair_q[2 * p], level_pair_q[2 * p + 1]);
            thr_d[2 * p + 1] = -thr_d[2 * p];
          end
          if (release_end) begin
            state_d = StHold;
            done_d  = 1'b1;
          end
        end else if (decide) begin
          logic       out_of_range;
          logic [1:0] out_slicer;
          logic       next_class;
          out_of_range = 1'b0;
          out_slicer   = '0;
          for (int p = 0; p < 2; p++) begin
            int                 index;
            logic signed [12:0] sum;
            logic               up;
            logic               reversal;
            index    = 2 * p + int'(class_q);
            sum      = sum_q[p];
            up       = sum > 0;
            reversal = level_moved_q[index] && (up != level_up_q[index]);
            if (!level_frozen_q[index] && sum != 0) begin
              if ((up && level_q[index] == LevelMax) || (!up && level_q[index] == LevelMin)) begin
                // the even phase is named when both are out of range
                if (!out_of_range) begin
                  out_slicer = 2'(2 * p);
                end
                out_of_range = 1'b1;
              end else begin
                level_d[index]           = up ? level_q[index] + 8'd1 : level_q[index] - 8'd1;
                level_up_d[index]        = up;
                level_moved_d[index]     = 1'b1;
                level_reversals_d[index] = level_reversals_q[index] + {3'b0, reversal};
                if (reversal &&
                    ({1'b0, level_reversals_q[index]} + 5'd1 >= {1'b0, train_reversals_q})) begin
                  // the level dithers between the codes before and after this move
                  level_frozen_d[index] = 1'b1;
                  level_pair_d[index]   = 9'($signed(level_q[index])) + 9'($signed(level_d[index]));
                end
              end
            end
          end

          // skip the windows of a class whose levels have both frozen
          next_class = !class_q;
          if (level_frozen_d[2 + int'(next_class)] && level_frozen_d[int'(next_class)]) begin
            next_class = class_q;
          end

          phase_d = PhSettle;
          count_d = '0;
          sum_d   = '0;
          class_d = next_class;
          if (out_of_range) begin
            level_d  = level_q;
            state_d  = StFail;
            force_d  = 2'b00;
            done_d   = 1'b0;
            fail_d   = 1'b1;
            cause_d  = CauseThrRange;
            slicer_d = out_slicer;
          end else if (level_frozen_d == '1) begin
            // held codes from the next word, then a settle before HOLD, so that
            // the error count cleared there holds none of the training's errors
            phase_d = PhRelease;
            force_d = 2'b00;
          end else begin
            for (int p = 0; p < 2; p++) begin
              thr_d[2 * p] = level_d[2 * p + int'(next_class)];
            end
          end
        end
      end

      default: begin
        state_d = StIdle;
      end
    endcase

    // TIME-OUTS
    // A lock time-out steps h1 up by H1_STEP and tries again, up to full
    // scale, because a channel whose eye only the DFE opens never locks at
    // thresholds far from its own h1.
    if (running && timeout && lock_retry) begin
      logic signed [9:0] stepped;
      stepped     = 10'($signed(search_h1_q)) + 10'(h1_step_q);
      state_d     = StLock;
      phase_d     = PhSettle;
      count_d     = '0;
      timer_d     = '0;
      force_d     = 2'b00;
      level_d     = level_q;
      search_h1_d = (stepped > 10'sd127) ? LevelMax : 8'(stepped);
      for (int p = 0; p < 2; p++) begin
        thr_d[2 * p]     = search_h1_d;
        thr_d[2 * p + 1] = -search_h1_d;
      end
    end else if (running && timeout) begin
      state_d = StFail;
      phase_d = PhSettle;
      cal_d   = 1'b0;
      force_d = 2'b00;
      done_d  = 1'b0;
      fail_d  = 1'b1;
      trim_d  = trim_q;
      thr_d   = thr_q;
      level_d = level_q;
      case (state_q)
        StLock: begin
          cause_d  = CauseNoLock;
          slicer_d = '0;
        end
        StTrain: begin
          cause_d  = CauseTrainTimeout;
          slicer_d = '0;
        end
        default: begin
          cause_d  = CauseCalTimeout;
          // the odd slicer is named only when the even one has stopped
          slicer_d = {(state_q == StCalTrack) && (trim_stopped_q == 2'b01), pair_q};
        end
      endcase
    end

    // LOST LOCK
    // Checked after the time-outs, so that a lock lost on the word a time-out
    // falls on is named as the cause.
    if (state_q == StTrain && !lock_i) begin
      state_d  = StFail;
      phase_d  = PhSettle;
      force_d  = 2'b00;
      done_d   = 1'b0;
      fail_d   = 1'b1;
      thr_d    = thr_q;
      level_d  = level_q;
      cause_d  = CauseNoLock;
      slicer_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q               <= StIdle;
      phase_q               <= PhSettle;
      pair_q                <= 1'b0;
      count_q               <= '0;
      timer_q               <= '0;
      cycles_q              <= '0;
      cause_q               <= CauseNone;
      slicer_q              <= '0;
      done_q                <= 1'b0;
      fail_q                <= 1'b0;
      clear_q               <= 1'b0;
      cal_q                 <= 1'b0;
      force_q               <= 2'b00;
      trim_q                <= '0;
      thr_q                 <= '0;
      level_q               <= '0;
      search_h1_q           <= '0;
      word_value_q          <= '0;
      sum_q                 <= '0;
      low_end_q             <= '0;
      trim_up_q             <= '0;
      trim_moved_q          <= '0;
      trim_stopped_q        <= '0;
      trim_reversals_q      <= '0;
      trim_last_code_q      <= '0;
      trim_last_imbalance_q <= '0;
      class_q               <= 1'b0;
      level_up_q            <= '0;
      level_moved_q         <= '0;
      level_frozen_q        <= '0;
      level_reversals_q     <= '0;
      level_pair_q          <= '0;
    end else begin
      state_q               <= state_d;
      phase_q               <= phase_d;
      pair_q                <= pair_d;
      count_q               <= count_d;
      timer_q               <= timer_d;
      cycles_q              <= cycles_d;
      cause_q               <= cause_d;
      slicer_q              <= slicer_d;
      done_q                <= done_d;
      fail_q                <= fail_d;
      clear_q               <= clear_d;
      cal_q                 <= cal_d;
      force_q               <= force_d;
      trim_q                <= trim_d;
      thr_q                 <= thr_d;
      level_q               <= level_d;
      search_h1_q           <= search_h1_d;
      word_value_q          <= word_value;
      sum_q                 <= sum_d;
      low_end_q             <= low_end_d;
      trim_up_q             <= trim_up_d;
      trim_moved_q          <= trim_moved_d;
      trim_stopped_q        <= trim_stopped_d;
      trim_reversals_q      <= trim_reversals_d;
      trim_last_code_q      <= trim_last_code_d;
      trim_last_imbalance_q <= trim_last_imbalance_d;
      class_q               <= class_d;
      level_up_q            <= level_up_d;
      level_moved_q         <= level_moved_d;
      level_frozen_q        <= level_frozen_d;
      level_reversals_q     <= level_reversals_d;
      level_pair_q          <= level_pair_d;
    end
  end

  // CONFIGURATION SAMPLING
  // The copies follow the registers until a sequence starts and hold while it runs.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cal_timeout_q     <= 16'd1024;
      lock_timeout_q    <= 16'd512;
      train_timeout_q   <= 16'd6144;
      cal_words_q       <= 8'd4;
      train_words_q     <= 8'd4;
      settle_words_q    <= 8'd3;
      lock_words_q      <= 8'd8;
      cal_reversals_q   <= 4'd4;
      train_reversals_q <= 4'd6;
      h1_q              <= 8'd0;
      h1_step_q         <= 8'd16;
      dlev_q            <= 8'd96;
    end else if (!running) begin
      cal_timeout_q     <= cal_timeout_i;
      lock_timeout_q    <= lock_timeout_i;
      train_timeout_q   <= train_timeout_i;
      cal_words_q       <= at_least_one(cal_words_i);
      train_words_q     <= at_least_one(train_words_i);
      settle_words_q    <= settle_words_i;
      lock_words_q      <= at_least_one(lock_words_i);
      cal_reversals_q   <= at_least_one4(cal_reversals_i);
      train_reversals_q <= at_least_one4(train_reversals_i);
      h1_q              <= h1_reset_i;
      h1_step_q         <= h1_step_i;
      dlev_q            <= dlev_reset_i;
    end
  end

  // OUTPUTS
  assign lock_words_o  = lock_words_q;
  assign prbs_clear_o  = clear_q;
  assign count_clear_o = (state_q == StTrain) && release_end;
  assign running_o     = running;
  assign state_o       = state_q;
  assign done_o        = done_q;
  assign fail_o        = fail_q;
  assign cause_o       = cause_q;
  assign slicer_o      = slicer_q;
  assign cycles_o      = cycles_q;
  assign level_o       = level_q;
  assign cal_o         = cal_q;
  assign force_e_o     = force_q;
  assign force_o_o     = force_q;
  assign trim_o        = trim_q;
  assign thr_o         = thr_q;

endmodule
