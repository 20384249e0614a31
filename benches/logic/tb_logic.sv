// Self-checking logic bench: rx_logic closes its loops around the real-number slice.
module tb_logic;
  import rx_analog_pkg::*;
  import rx_bench_pkg::*;

  rx_bench_harness harness ();

  // CASE BOOKKEEPING
  model_params_t params;
  int            chosen_boost;
  int            cases;
  int            failures;
  string         case_name;
  string         case_notes;
  int            case_misses;                  // counted decisions before the DACs settled
  string         case_first_miss;

  // the normal case's results, against which a refused write must change nothing
  int            normal_trim[4];
  int            normal_thr[4];
  int            normal_cycles;

  task automatic check(bit condition, string note);
    if (!condition) case_notes = case_notes == "" ? note : {case_notes, "; ", note};
  endtask

  // The model counts misses from its last load, so they are gathered before each load and at the end.
  task automatic gather_misses();
    if (case_misses == 0) case_first_miss = harness.slice.first_miss;
    case_misses += harness.slice.settle_misses;
  endtask

  task automatic end_case();
    gather_misses();
    check(case_misses == 0, $sformatf("%0d counted decisions before the DACs settled, the first: %s", case_misses,
                                      case_first_miss));
    cases++;
    if (case_notes == "") begin
      $display("case %s: pass", case_name);
    end else begin
      failures++;
      $display("case %s: FAIL (%s)", case_name, case_notes);
    end
  endtask

  // Every case starts from the parameter file, a reset rx_logic and a transmitter at its seed
  task automatic begin_case(string name, pattern_e kind = PatternPrbs7, bit set_boost = 1'b1);
    case_name = name;
    case_notes = "";
    case_misses = 0;
    case_first_miss = "";
    restart(kind, set_boost);
  endtask

  task automatic restart(pattern_e kind = PatternPrbs7, bit set_boost = 1'b1);
    harness.hold_reset();
    gather_misses();
    harness.slice.load(params);
    harness.pattern = kind;
    harness.send_during_cal = 1'b0;
    harness.flip_edge = -1;
    harness.release_reset();
    if (set_boost) write_register(AddrBoost, 32'(chosen_boost));
  endtask

  // REGISTER ACCESS
  task automatic write_register(input logic [11:0] address, input logic [31:0] value);
    logic [31:0] unused_read_value;
    logic        error;
    harness.apb_access(1'b1, address, value, unused_read_value, error);
    check(!error, $sformatf("write to 0x%03h returned PSLVERR", address));
  endtask

  task automatic read_register(input logic [11:0] address, output logic [31:0] value);
    logic error;
    harness.apb_access(1'b0, address, '0, value, error);
    check(!error, $sformatf("read of 0x%03h returned PSLVERR", address));
  endtask

  task automatic read_codes(output int trim[4], output int thr[4]);
    logic [31:0] trim_value;
    logic [31:0] thr_even;
    logic [31:0] thr_odd;
    read_register(AddrTrim, trim_value);
    read_register(AddrThrE, thr_even);
    read_register(AddrThrO, thr_odd);
    decode_codes(trim_value, thr_even, thr_odd, trim, thr);
  endtask

  typedef struct {
    int state;
    bit done;
    bit fail;
    int cause;
    int slicer;
    bit lock;
    bit margin_done;
  } status_t;

  task automatic read_status(output status_t status);
    logic [31:0] value;
    read_register(AddrStatus, value);
    status.state = int'(value & 32'hF);
    status.done = (value & (32'd1 << 4)) != 0;
    status.fail = (value & (32'd1 << 5)) != 0;
    status.cause = int'((value >> 8) & 32'h7);
    status.slicer = int'((value >> 12) & 32'h3);
    status.lock = (value & (32'd1 << 16)) != 0;
    status.margin_done = (value & (32'd1 << 18)) != 0;
  endtask

  // 16-bit count registers: CYCLES, PRBS and the margin table
  task automatic read_count(input logic [11:0] address, output int count);
    logic [31:0] value;
    read_register(address, value);
    count = int'(value & 32'hFFFF);
  endtask

  // PRBS.ERRORS reads 0, then counts one flipped bit exactly once
  task automatic check_one_flipped_bit(string when);
    int errors;
    read_count(AddrPrbs, errors);
    check(errors == 0, $sformatf("PRBS.ERRORS %0d %s", errors, when));
    harness.flip_edge = harness.tx_edge + 4;
    wait_words(200);
    read_count(AddrPrbs, errors);
    check(errors == 1, $sformatf("PRBS.ERRORS %0d after one flipped bit", errors));
  endtask

  function automatic string describe(status_t status);
    return $sformatf("state %0d, DONE %0d, FAIL %0d, cause %0d, slicer %0d", status.state, status.done, status.fail,
                     status.cause, status.slicer);
  endfunction

  // STATE MONITOR
  // Word clocks from the edge that starts a sequence, counted as CYCLES counts them, and the
  // clock at which each state was last entered (-1 for none)
  int monitor_state;
  int monitor_clock;
  int entered[8];
  int lock_thr[$];                             // thr_eh pin codes met in LOCK, in order
  int end_words;                               // words summed at the ends of the trim range
  int stale_words;                             // of those, words with another trim's decisions

  initial begin
    int state_now;
    int code;
    monitor_state = StateIdle;
    monitor_clock = 0;
    foreach (entered[i]) entered[i] = -1;
    forever begin
      @(negedge harness.clk_word);
      state_now = int'(harness.dut.state);
      monitor_clock++;
      if (state_now != monitor_state) begin
        if (state_now == StateCalLowEnd &&
            (monitor_state == StateIdle || monitor_state == StateHold || monitor_state == StateFail)) begin
          monitor_clock = 0;
          foreach (entered[i]) entered[i] = -1;
          lock_thr.delete();
          end_words = 0;
          stale_words = 0;
        end
        entered[state_now] = monitor_clock;
        monitor_state = state_now;
      end
      if (state_now == StateLock) begin
        code = from_sign_magnitude(harness.thr_eh, 8);
        if (lock_thr.size() == 0 || lock_thr[$] != code) lock_thr.push_back(code);
      end
      check_end_word(state_now);
    end
  end

  // With the input quiet every decision of the pair under calibration is 1 at trim -63 and 0 at
  // +63, so a summed word with any other count still carries decisions from the codes before.
  task automatic check_end_word(int state_now);
    logic [1:0][5:0] value = harness.dut.u_sequencer.word_value_q;
    if (harness.dut.u_sequencer.phase_q != 3'd1) return;
    if (state_now != StateCalLowEnd && state_now != StateCalHighEnd) return;
    end_words++;
    for (int p = 0; p < 2; p++)
      if (int'(value[p]) != (state_now == StateCalLowEnd ? 16 : 0)) begin
        stale_words++;
        break;
      end
  endtask

  // SEQUENCE
  task automatic wait_words(int count);
    repeat (count) @(negedge harness.clk_word);
  endtask

  task automatic wait_for_state(int state, int limit);
    int words = 0;
    while (monitor_state != state && words < limit) begin
      @(negedge harness.clk_word);
      words++;
    end
    check(monitor_state == state, $sformatf("state %0d not reached in %0d word clocks", state, limit));
  endtask

  // wait for DONE or FAIL; returns STATUS
  task automatic wait_sequence(output status_t status);
    int words = 0;
    while (!harness.done && !harness.fail && words < WordClockLimit) begin
      @(negedge harness.clk_word);
      words++;
    end
    read_status(status);
    check(harness.done || harness.fail,
          $sformatf("neither DONE nor FAIL after %0d word clocks, %s", words, describe(status)));
  endtask

  task automatic run_sequence(input logic [31:0] control, output status_t status);
    write_register(AddrCtrl, control);
    wait_sequence(status);
  endtask

  task automatic wait_margin_done(output status_t status);
    int words = 0;
    do begin
      read_status(status);
      words += 3;
    end while (!status.margin_done && words < WordClockLimit);
    check(status.margin_done, $sformatf("no MARGIN_DONE after %0d word clocks", words));
  endtask

  // Codes on the slice's pins, in register order
  task automatic read_pins(output int trim[4], output int thr[4]);
    trim[0] = from_sign_magnitude({1'b0, harness.trim_eh}, 7);
    trim[1] = from_sign_magnitude({1'b0, harness.trim_el}, 7);
    trim[2] = from_sign_magnitude({1'b0, harness.trim_oh}, 7);
    trim[3] = from_sign_magnitude({1'b0, harness.trim_ol}, 7);
    thr[0] = from_sign_magnitude(harness.thr_eh, 8);
    thr[1] = from_sign_magnitude(harness.thr_el, 8);
    thr[2] = from_sign_magnitude(harness.thr_oh, 8);
    thr[3] = from_sign_magnitude(harness.thr_ol, 8);
  endtask

  // The slice's pins after a margin scan against the codes trained before it
  task automatic check_pins_restored(int trim[4], int thr[4]);
    int trim_pins[4];
    int thr_pins[4];
    read_pins(trim_pins, thr_pins);
    foreach (trim[i]) begin
      check(trim_pins[i] == trim[i], $sformatf("trim pins of slicer %0d at %0d, trained %0d", i, trim_pins[i], trim[i]));
      check(thr_pins[i] == thr[i], $sformatf("thr pins of slicer %0d at %0d, trained %0d", i, thr_pins[i], thr[i]));
    end
  endtask

  task automatic expect_failure(cause_e cause, int slicer_index);
    status_t status;
    run_sequence(32'h1, status);
    check(status.fail && !status.done && status.cause == cause && (slicer_index < 0 || status.slicer == slicer_index),
          describe(status));
  endtask

  // MODEL REFERENCES
  function automatic real threshold_of(int slicer_index, int thr, int trim);
    case (slicer_index)
      0: return harness.slice.slicer_eh.threshold_at(thr, trim);
      1: return harness.slice.slicer_el.threshold_at(thr, trim);
      2: return harness.slice.slicer_oh.threshold_at(thr, trim);
      default: return harness.slice.slicer_ol.threshold_at(thr, trim);
    endcase
  endfunction

  // Trim code whose threshold at thr 0 lies nearest 0 mV
  function automatic int cancelling_trim(int slicer_index);
    int best = -63;
    for (int code = -62; code <= 63; code++)
      if (absolute(threshold_of(slicer_index, 0, code)) < absolute(threshold_of(slicer_index, 0, best))) best = code;
    return best;
  endfunction

  // Each trim within one code of the one that cancels its slicer's offset
  task automatic check_trims_cancel(int trim[4]);
    string names[4] = '{"eh", "el", "oh", "ol"};
    foreach (trim[i]) begin
      int target = cancelling_trim(i);
      check(trim[i] - target <= 1 && target - trim[i] <= 1,
            $sformatf("trim_%s %0d, cancelling code %0d", names[i], trim[i], target));
    end
  endtask

  // Larger of the trim steps on either side of a code
  function automatic real trim_step_mv(int slicer_index, int code);
    real below = code > -63 ? threshold_of(slicer_index, 0, code) - threshold_of(slicer_index, 0, code - 1) : 0.0;
    real above = code < 63 ? threshold_of(slicer_index, 0, code + 1) - threshold_of(slicer_index, 0, code) : 0.0;
    return absolute(below) > absolute(above) ? absolute(below) : absolute(above);
  endfunction

  // thr code of an H slicer nearest the midpoint of the (1,1) and (1,0) levels of its phase
  function automatic int midpoint_code(int slicer_index, int trim, real phase_ps);
    real level[4];
    real midpoint_mv;
    int  best = -127;
    harness.slice.levels_at(chosen_boost, phase_ps, level);
    midpoint_mv = 0.5 * (level[3] + level[2]);
    for (int code = -126; code <= 127; code++)
      if (absolute(threshold_of(slicer_index, code, trim) - midpoint_mv)
          < absolute(threshold_of(slicer_index, best, trim) - midpoint_mv)) best = code;
    return best;
  endfunction

  task automatic set_offsets(real eh, real el, real oh, real ol);
    harness.slice.slicer_eh.offset_mv = eh;
    harness.slice.slicer_el.offset_mv = el;
    harness.slice.slicer_oh.offset_mv = oh;
    harness.slice.slicer_ol.offset_mv = ol;
  endtask

  // CASES
  task automatic case_normal();
    status_t status;
    int      cycles;
    int      trim[4];
    int      thr[4];
    begin_case("normal");
    normal_cycles = -1;
    run_sequence(32'h1, status);
    check(status.done && status.state == StateHold, describe(status));
    read_count(AddrCycles, cycles);
    check(cycles < 10000, $sformatf("training_cycles %0d", cycles));
    read_codes(trim, thr);
    normal_trim = trim;
    normal_thr = thr;
    normal_cycles = cycles;
    check_trims_cancel(trim);
    $display("normal: a counted decision %.3f ns after a thr change and %.3f ns after a trim change at the closest",
             harness.slice.shortest_thr_ns, harness.slice.shortest_trim_ns);
    end_case();
  endtask

  task automatic case_h1_reset(string name, int h1_codes);
    status_t     status;
    logic [31:0] value;
    int      trim[4];
    int      thr[4];
    int      target_even;
    int      target_odd;
    begin_case(name);
    write_register(AddrResetLevel, (32'd96 << 8) | (32'(h1_codes) & 32'hFF));
    run_sequence(32'h1, status);
    check(status.done, describe(status));
    read_codes(trim, thr);
    target_even = midpoint_code(0, trim[0], harness.slice.even_ps);
    target_odd = midpoint_code(2, trim[2], harness.slice.odd_ps);
    check(thr[0] - target_even <= 1 && target_even - thr[0] <= 1,
          $sformatf("thr_eh %0d, model midpoint code %0d", thr[0], target_even));
    check(thr[2] - target_odd <= 1 && target_odd - thr[2] <= 1,
          $sformatf("thr_oh %0d, model midpoint code %0d", thr[2], target_odd));
    if (case_notes != "") begin
      read_register(AddrLevelE, value);
      case_notes = {case_notes, $sformatf("; even s %0d d %0d", field(value, 0, 8), field(value, 8, 8))};
      read_register(AddrLevelO, value);
      case_notes = {case_notes, $sformatf(", odd s %0d d %0d", field(value, 0, 8), field(value, 8, 8))};
    end
    end_case();
  endtask

  task automatic case_offset(string name, real offset_mv[4]);
    status_t status;
    int      trim[4];
    int      unused_thr[4];
    string   names[4] = '{"eh", "el", "oh", "ol"};
    begin_case(name);
    set_offsets(offset_mv[0], offset_mv[1], offset_mv[2], offset_mv[3]);
    run_sequence(32'h1, status);
    check(status.done, describe(status));
    read_codes(trim, unused_thr);
    foreach (trim[i]) begin
      real residual_mv = threshold_of(i, 0, trim[i]);
      check(offset_mv[i] > 0.0 ? trim[i] < 0 : trim[i] > 0,
            $sformatf("trim_%s %0d against offset %.1f mV", names[i], trim[i], offset_mv[i]));
      check(absolute(residual_mv) <= trim_step_mv(i, trim[i]),
            $sformatf("slicer %s left at %.2f mV with trim %0d", names[i], residual_mv, trim[i]));
    end
    end_case();
  endtask

  // Smaller of the trim's reach above and below trim 0, over the four slicers
  function automatic real trim_reach_mv();
    real reach = 1.0e300;
    for (int i = 0; i < 4; i++) begin
      real above = threshold_of(i, 0, 63) - threshold_of(i, 0, 0);
      real below = threshold_of(i, 0, 0) - threshold_of(i, 0, -63);
      if (above < reach) reach = above;
      if (below < reach) reach = below;
    end
    return reach;
  endfunction

  task automatic case_offset_out_of_range();
    begin_case("offset_out_of_range");
    harness.slice.slicer_eh.offset_mv = 1.5 * trim_reach_mv();
    expect_failure(CauseOffsetRange, 0);
    end_case();
  endtask

  // The whole live input passes, with its class levels at twice the trim's reach, so that it
  // reaches beyond the trim's range at both ends. The front end is made linear for the scaling,
  // because its limit may lie inside the trim's reach.
  task automatic case_input_not_quiet();
    real level[4];
    real largest_mv = 0.0;
    real scale;
    begin_case("input_not_quiet");
    harness.send_during_cal = 1'b1;
    harness.slice.frontend.cal_leak = 1.0;
    harness.slice.frontend.limit_mv = 1.0e6;
    harness.slice.levels_at(chosen_boost, harness.tau_ps, level);
    foreach (level[i]) if (absolute(level[i]) > largest_mv) largest_mv = absolute(level[i]);
    scale = 2.0 * trim_reach_mv() / largest_mv;
    foreach (harness.slice.frontend.response_mv[b])
      foreach (harness.slice.frontend.response_mv[b][i]) harness.slice.frontend.response_mv[b][i] *= scale;
    harness.slice.frontend.cached = '{1'b0, 1'b0};
    expect_failure(CauseNotQuiet, -1);
    end_case();
  endtask

  task automatic case_trim_polarity();
    begin_case("trim_polarity");
    harness.slice.slicer_eh.trim_sign = -1;
    harness.slice.slicer_el.trim_sign = -1;
    harness.slice.slicer_oh.trim_sign = -1;
    harness.slice.slicer_ol.trim_sign = -1;
    expect_failure(CauseTrimPolarity, -1);
    end_case();
  endtask

  task automatic case_threshold_out_of_range();
    real level[4];
    real scale;
    begin_case("threshold_out_of_range");
    // the full scale shrinks to 0.8 of the (1,1) level
    harness.slice.levels_at(chosen_boost, harness.tau_ps, level);
    scale = 0.8 * level[3] / harness.slice.slicer_eh.full_scale_mv();
    harness.slice.slicer_eh.thr_scale = scale;
    harness.slice.slicer_el.thr_scale = scale;
    harness.slice.slicer_oh.thr_scale = scale;
    harness.slice.slicer_ol.thr_scale = scale;
    check(level[3] > harness.slice.slicer_eh.full_scale_mv(),
          $sformatf("the (1,1) level %.1f mV lies inside the scaled full scale %.1f mV", level[3],
                    harness.slice.slicer_eh.full_scale_mv()));
    expect_failure(CauseThresholdRange, -1);
    end_case();
  endtask

  // h1 codes of the lock search from the reset h1 up to full scale
  function automatic void lock_steps(int h1, int step, output int steps[$]);
    steps.delete();
    steps.push_back(h1);
    while (step > 0 && h1 < 127) begin
      h1 = h1 + step > 127 ? 127 : h1 + step;
      steps.push_back(h1);
    end
  endfunction

  task automatic case_no_lock();
    int          cycles;
    int          timeout;
    int          steps[$];
    logic [31:0] value;
    string       walk = "";
    begin_case("no_lock", Pattern0011);
    read_register(AddrLockTimeout, value);
    timeout = int'(value & 32'hFFFF);
    read_register(AddrResetLevel, value);
    lock_steps(field(value, 0, 8), int'((value >> 16) & 32'hFF), steps);
    expect_failure(CauseNoLock, -1);
    read_count(AddrCycles, cycles);
    check(cycles == entered[StateFail], $sformatf("CYCLES %0d, FAIL at word clock %0d", cycles, entered[StateFail]));
    check(entered[StateFail] - entered[StateLock] == steps.size() * timeout,
          $sformatf("FAIL %0d word clocks after LOCK, %0d steps of LOCK_TIMEOUT %0d", entered[StateFail] -
                    entered[StateLock], steps.size(), timeout));
    foreach (lock_thr[i]) walk = {walk, $sformatf(" %0d", lock_thr[i])};
    check(lock_thr.size() == steps.size() && lock_thr[$] == 127,
          $sformatf("thr_eh pins in LOCK:%s, %0d steps to full scale", walk, steps.size()));
    end_case();
  endtask

  // Each boost's response plus gain times itself one UI later, so that h1 exceeds the main cursor
  task automatic add_echo(real gain);
    int step = harness.slice.frontend.samples_per_ui;
    foreach (harness.slice.frontend.response_mv[b])
      for (int i = harness.slice.frontend.samples - 1; i >= step; i--)
        harness.slice.frontend.response_mv[b][i] += gain * harness.slice.frontend.response_mv[b][i - step];
    harness.slice.frontend.cached = '{1'b0, 1'b0};
  endtask

  // A channel whose eye only the DFE opens: at h1 = 0 the (1,0) class lies above the threshold
  task automatic case_dfe_only();
    status_t status;
    real     level[4];
    real     main_mv;
    real     h1_mv;
    real     tap_mv[];
    int      first;
    int      trim[4];
    int      thr[4];
    int      target_even;
    int      target_odd;
    begin_case("dfe_only");
    add_echo(1.1);
    harness.slice.frontend.taps(chosen_boost, harness.slice.even_ps, first, tap_mv);
    main_mv = tap_mv[-first];
    h1_mv = tap_mv[1 - first];
    harness.slice.levels_at(chosen_boost, harness.slice.even_ps, level);
    check(level[2] > 0.0 && level[1] < 0.0,
          $sformatf("the eye is open without the DFE: (1,0) at %.1f mV, (0,1) at %.1f mV", level[2], level[1]));
    run_sequence(32'h1, status);
    check(status.done && status.state == StateHold, describe(status));
    read_codes(trim, thr);
    target_even = midpoint_code(0, trim[0], harness.slice.even_ps);
    target_odd = midpoint_code(2, trim[2], harness.slice.odd_ps);
    check(thr[0] - target_even <= 1 && target_even - thr[0] <= 1,
          $sformatf("thr_eh %0d, model midpoint code %0d", thr[0], target_even));
    check(thr[2] - target_odd <= 1 && target_odd - thr[2] <= 1,
          $sformatf("thr_oh %0d, model midpoint code %0d", thr[2], target_odd));
    $display("dfe_only: main cursor %.1f mV, h1 %.1f mV, locked at thr %0d, trained thr_eh %0d thr_oh %0d",
             main_mv, h1_mv, lock_thr.size() > 0 ? lock_thr[$] : 0, thr[0], thr[2]);
    end_case();
  endtask

  task automatic case_apb_errors();
    logic [11:0] read_write[13] = '{AddrCtrl, AddrBoost, AddrCalTimeout, AddrLockTimeout, AddrTrainTimeout,
                                    AddrWindow, AddrReversals, AddrResetLevel, AddrTrim, AddrThrE, AddrThrO,
                                    AddrMargin, AddrPrbsSel};
    logic [11:0] read_only[8] = '{AddrStatus, AddrLevelE, AddrLevelO, AddrCycles, AddrPrbs, AddrTable,
                                  AddrTable + 12'h040, AddrTable + 12'h080};
    logic [11:0] unmapped[6] = '{12'h048, 12'h04C, 12'h0FC, 12'h184, 12'h800, 12'hFFC};
    logic [31:0] saved[13];
    logic [31:0] again[13];
    logic [31:0] read_only_before[8];
    logic [31:0] value;
    logic        error;
    begin_case("apb_errors");
    foreach (read_write[i]) read_register(read_write[i], saved[i]);
    foreach (read_only[i]) read_register(read_only[i], read_only_before[i]);

    foreach (unmapped[i]) begin
      harness.apb_access(1'b1, unmapped[i], '1, value, error);
      check(error, $sformatf("write to unmapped 0x%03h returned no PSLVERR", unmapped[i]));
    end
    foreach (read_only[i]) begin
      harness.apb_access(1'b1, read_only[i], '1, value, error);
      check(error, $sformatf("write to read-only 0x%03h returned no PSLVERR", read_only[i]));
    end
    foreach (unmapped[i]) begin
      harness.apb_access(1'b0, unmapped[i], '0, value, error);
      check(error, $sformatf("read of unmapped 0x%03h returned no PSLVERR", unmapped[i]));
      check(value == '0, $sformatf("read of unmapped 0x%03h returned 0x%08h", unmapped[i], value));
    end

    foreach (read_write[i]) begin
      read_register(read_write[i], again[i]);
      check(again[i] == saved[i], $sformatf("0x%03h changed from 0x%08h to 0x%08h", read_write[i], saved[i], again[i]));
    end
    foreach (read_only[i]) begin
      read_register(read_only[i], value);
      check(value == read_only_before[i], $sformatf("read-only 0x%03h changed from 0x%08h to 0x%08h", read_only[i],
                                                   read_only_before[i], value));
    end
    end_case();
  endtask

  task automatic case_register_reset();
    logic [11:0] address[19] = '{AddrCtrl, AddrStatus, AddrBoost, AddrCalTimeout, AddrLockTimeout,
                                 AddrTrainTimeout, AddrWindow, AddrReversals, AddrResetLevel, AddrTrim,
                                 AddrThrE, AddrThrO, AddrLevelE, AddrLevelO, AddrCycles, AddrPrbs, AddrMargin,
                                 AddrPrbsSel, AddrTable + 12'h040};
    logic [31:0] expected[19] = '{32'h0, 32'h0, 32'h4, 32'd1024, 32'd512, 32'd6144, 32'h0803_0804, 32'h64,
                                  32'h10_6000, 32'h0, 32'h0, 32'h0, 32'h0, 32'h0, 32'h0, 32'h0, 32'h0000_4008, 32'h0,
                                  32'h0};
    logic [31:0] mask[19];
    logic [31:0] value;
    begin_case("register_reset", PatternPrbs7, 1'b0);
    foreach (mask[i]) mask[i] = '1;
    // the checker may lock on the live input while the sequencer is idle
    mask[1][16] = 1'b0;
    foreach (address[i]) begin
      read_register(address[i], value);
      check((value & mask[i]) == expected[i], $sformatf("0x%03h reads 0x%08h, not 0x%08h", address[i], value,
                                                        expected[i]));
    end
    end_case();
  endtask

  task automatic case_prbs31();
    status_t status;
    int      words;
    begin_case("prbs31", PatternPrbs31);
    write_register(AddrPrbsSel, 32'h1);
    run_sequence(32'h1, status);
    check(status.done && status.state == StateHold, describe(status));
    check(status.lock, "no PRBS lock in HOLD");

    // clear the count, lock again, then one flipped bit
    write_register(AddrCtrl, 32'h8);
    words = 0;
    do begin
      read_status(status);
      words += 3;
    end while (!status.lock && words < 2000);
    check(status.lock, "no lock after PRBS_CLEAR");
    wait_words(200);
    check_one_flipped_bit("before the flipped bit");
    end_case();
  endtask

  task automatic case_margin_scan();
    status_t     status;
    logic [31:0] value;
    int          spare_bits;
    int          errors[33];
    int          trim[4];
    int          thr[4];
    string       table_text;
    begin_case("margin_scan");
    run_sequence(32'h1, status);
    check(status.done, describe(status));
    read_codes(trim, thr);

    write_register(AddrCtrl, 32'h4);
    wait_margin_done(status);

    read_table(errors, table_text);
    read_register(AddrMargin, value);
    $display("margin_table: thr_eh %0d, step %0d, words %0d, errors%s", thr[0], int'(value & 32'hFF),
             int'((value >> 8) & 32'hFFFF), table_text);
    check(errors[16] == 0, $sformatf("%0d errors at the trained codes", errors[16]));
    check(errors[0] > 0 && errors[32] > 0, "no errors at an end of the scan");

    // A window holds whole PRBS7 periods plus a few bits, and where it starts moves a count by
    // up to that many bits, so a count may dip by as much from one offset to the next.
    spare_bits = (int'((value >> 8) & 32'hFFFF) * 32) % 127;
    for (int i = 17; i <= 32; i++)
      check(errors[i] + spare_bits >= errors[i - 1], $sformatf("errors fall from offset %0d to %0d", i - 17, i - 16));
    for (int i = 15; i >= 0; i--)
      check(errors[i] + spare_bits >= errors[i + 1], $sformatf("errors fall from offset %0d to %0d", i - 15, i - 16));
    check_pins_restored(trim, thr);

    // THR written in HOLD after the scan reaches the pins
    thr[0] = thr[0] + 3;
    thr[1] = thr[1] - 3;
    write_register(AddrThrE, {16'b0, 8'(thr[1]), 8'(thr[0])});
    wait_words(4);
    check_pins_restored(trim, thr);
    if (case_notes != "") case_notes = {case_notes, "; table", table_text};
    end_case();
  endtask

  task automatic case_cal_timeout(int timeout);
    int cycles;
    begin_case("cal_timeout");
    // the L pair is cut short with el stopped and ol still tracking its offset
    set_offsets(0.0, 0.0, 0.0, 40.0);
    write_register(AddrCalTimeout, 32'(timeout));
    expect_failure(CauseCalTimeout, 3);
    read_count(AddrCycles, cycles);
    check(cycles == entered[StateFail], $sformatf("CYCLES %0d, FAIL at word clock %0d", cycles, entered[StateFail]));
    check(entered[StateCalLowEnd] > 0, "the L slicers' calibration never started");
    check(entered[StateFail] - entered[StateCalLowEnd] == timeout,
          $sformatf("FAIL %0d word clocks after the L slicers' calibration started, CAL_TIMEOUT %0d",
                    entered[StateFail] - entered[StateCalLowEnd], timeout));
    end_case();
  endtask

  task automatic case_train_timeout(int timeout);
    int cycles;
    begin_case("train_timeout");
    write_register(AddrTrainTimeout, 32'(timeout));
    expect_failure(CauseTrainTimeout, 0);
    read_count(AddrCycles, cycles);
    check(cycles == entered[StateFail], $sformatf("CYCLES %0d, FAIL at word clock %0d", cycles, entered[StateFail]));
    check(entered[StateTrain] > 0 && entered[StateFail] - entered[StateTrain] == timeout,
          $sformatf("FAIL %0d word clocks after TRAIN, TRAIN_TIMEOUT %0d", entered[StateFail] - entered[StateTrain],
                    timeout));
    end_case();
  endtask

  task automatic case_prbs_count_at_done();
    status_t status;
    begin_case("prbs_count_at_done");
    run_sequence(32'h1, status);
    check(status.done && status.lock, describe(status));
    check_one_flipped_bit("at DONE");
    end_case();
  endtask

  task automatic case_margin_scan_prbs31();
    status_t     status;
    logic [31:0] value;
    logic        error;
    int          errors[33];
    int          trim[4];
    int          thr[4];
    begin_case("margin_scan_prbs31", PatternPrbs31);
    write_register(AddrPrbsSel, 32'h1);
    write_register(AddrCtrl, 32'h1);
    harness.apb_access(1'b1, AddrPrbsSel, 32'h0, value, error);
    check(error, "write to PRBS_SEL in a sequence returned no PSLVERR");
    wait_sequence(status);
    check(status.done, describe(status));
    read_codes(trim, thr);

    write_register(AddrCtrl, 32'h4);
    harness.apb_access(1'b1, AddrPrbsSel, 32'h0, value, error);
    check(error, "write to PRBS_SEL in a margin scan returned no PSLVERR");
    wait_margin_done(status);
    read_register(AddrPrbsSel, value);
    check(value == 32'h1, $sformatf("PRBS_SEL reads 0x%08h after the scan", value));
    foreach (errors[i]) read_count(AddrTable + 12'(4 * i), errors[i]);
    check(errors[16] == 0, $sformatf("%0d errors at the trained codes", errors[16]));
    check(errors[0] > 0 && errors[32] > 0, $sformatf("%0d and %0d errors at the ends of the scan", errors[0],
                                                     errors[32]));
    check_pins_restored(trim, thr);
    end_case();
  endtask

  task automatic case_prbs_clear_in_training();
    status_t status;
    begin_case("prbs_clear_in_training");
    write_register(AddrCtrl, 32'h1);
    wait_for_state(StateTrain, WordClockLimit);
    wait_words(20);
    write_register(AddrCtrl, 32'h8);
    wait_sequence(status);
    check(status.done && status.lock, describe(status));
    end_case();
  endtask

  // The checker's lock output is forced low for two word clocks, as if the checker had lost lock.
  task automatic case_lost_lock_in_training();
    status_t status;
    int      cycles;
    int      lost_at;
    begin_case("lost_lock_in_training");
    write_register(AddrCtrl, 32'h1);
    wait_for_state(StateTrain, WordClockLimit);
    wait_words(20);
    lost_at = monitor_clock;
    force harness.dut.lock = 1'b0;
    wait_words(2);
    release harness.dut.lock;
    wait_sequence(status);
    check(status.fail && status.cause == CauseNoLock && status.slicer == 0, describe(status));
    read_count(AddrCycles, cycles);
    check(cycles == entered[StateFail] && entered[StateFail] - lost_at <= 2,
          $sformatf("CYCLES %0d, lock lost at word clock %0d, FAIL at %0d", cycles, lost_at, entered[StateFail]));
    end_case();
  endtask

  // Word clocks with the checker's lock low while the margin scan runs
  int scan_unlocked;

  initial begin
    forever begin
      @(negedge harness.clk_word);
      if (harness.dut.margin_busy && !harness.dut.lock) scan_unlocked++;
    end
  end

  task automatic read_table(output int errors[33], output string text);
    text = "";
    foreach (errors[i]) begin
      read_count(AddrTable + 12'(4 * i), errors[i]);
      text = {text, $sformatf(" %0d", errors[i])};
    end
  endtask

  // MARGIN_START and PRBS_CLEAR in one write: the clear must not reach the checker under the scan
  task automatic case_margin_start_with_clear();
    status_t status;
    int      errors[33];
    int      trim[4];
    int      thr[4];
    string   table_text;
    begin_case("margin_start_with_clear");
    run_sequence(32'h1, status);
    check(status.done && status.lock, describe(status));
    read_codes(trim, thr);
    scan_unlocked = 0;
    write_register(AddrCtrl, 32'hC);
    wait_margin_done(status);
    check(scan_unlocked == 0, $sformatf("lock low for %0d word clocks of the scan", scan_unlocked));
    read_table(errors, table_text);
    check(errors[16] == 0, $sformatf("%0d errors at the trained codes", errors[16]));
    check(errors[0] > 0 && errors[0] < 'hFFFF && errors[32] > 0 && errors[32] < 'hFFFF,
          $sformatf("ends of the table read %0d and %0d", errors[0], errors[32]));
    check_pins_restored(trim, thr);
    if (case_notes != "") case_notes = {case_notes, "; table", table_text};
    end_case();
  endtask

  // A scan started while the checker relocks: the points measured without lock read 0xFFFF, never 0
  task automatic case_margin_unlocked();
    status_t status;
    int      errors[33];
    string   table_text;
    int      first_locked;
    begin_case("margin_unlocked");
    run_sequence(32'h1, status);
    check(status.done && status.lock, describe(status));
    write_register(AddrCtrl, 32'h8);
    write_register(AddrCtrl, 32'h4);
    wait_margin_done(status);
    read_table(errors, table_text);
    first_locked = 0;
    while (first_locked < 33 && errors[first_locked] == 'hFFFF) first_locked++;
    check(first_locked > 0, "the first point, measured before the checker relocked, reads as counted");
    check(first_locked <= 16 && errors[16] == 0, $sformatf("%0d errors at the trained codes", errors[16]));
    if (case_notes != "") case_notes = {case_notes, "; table", table_text};
    end_case();
  endtask

  // A write to a code or BOOST register while the sequence runs is refused and changes nothing,
  // so the run ends exactly as the normal case did
  task automatic case_busy_write(string name, logic [11:0] address, logic [31:0] value, int state);
    status_t     status;
    logic [31:0] unused_read_value;
    logic        error;
    int          cycles;
    int          trim[4];
    int          thr[4];
    begin_case(name);
    check(normal_cycles > 0, "the normal case left no reference run");
    write_register(AddrCtrl, 32'h1);
    wait_for_state(state, WordClockLimit);
    wait_words(20);
    harness.apb_access(1'b1, address, value, unused_read_value, error);
    check(error, $sformatf("write to 0x%03h in state %0d returned no PSLVERR", address, state));
    wait_sequence(status);
    check(status.done && status.state == StateHold, describe(status));
    read_count(AddrCycles, cycles);
    read_codes(trim, thr);
    check(cycles == normal_cycles, $sformatf("CYCLES %0d, normal case %0d", cycles, normal_cycles));
    foreach (trim[i]) begin
      check(trim[i] == normal_trim[i], $sformatf("trim %0d of slicer %0d, normal case %0d", trim[i], i,
                                                 normal_trim[i]));
      check(thr[i] == normal_thr[i], $sformatf("thr %0d of slicer %0d, normal case %0d", thr[i], i, normal_thr[i]));
    end
    read_register(AddrBoost, unused_read_value);
    check(unused_read_value == 32'(chosen_boost), $sformatf("BOOST reads %0d", unused_read_value));
    end_case();
  endtask

  // TRAIN_TIMEOUT on the word that ends the release: FAIL, and DONE cleared with it. The span is
  // taken from a first run with the same register accesses ahead of START, so that both runs start
  // at the same word clock and see the same data and noise.
  task automatic case_timeout_at_release();
    status_t     status;
    logic [31:0] value;
    int          span;
    begin_case("timeout_at_release");
    read_register(AddrTrainTimeout, value);
    write_register(AddrTrainTimeout, value);
    run_sequence(32'h1, status);
    check(status.done, describe(status));
    span = entered[StateHold] - entered[StateTrain];
    restart();
    read_register(AddrTrainTimeout, value);
    write_register(AddrTrainTimeout, 32'(span));
    run_sequence(32'h1, status);
    check(status.fail && !status.done && status.cause == CauseTrainTimeout,
          $sformatf("TRAIN_TIMEOUT %0d: %s", span, describe(status)));
    check(entered[StateFail] - entered[StateTrain] == span,
          $sformatf("FAIL %0d word clocks after TRAIN, TRAIN_TIMEOUT %0d", entered[StateFail] - entered[StateTrain],
                    span));
    end_case();
  endtask

  // SETTLE_WORDS = 0: the first word counted at each end of the trim range carries only decisions
  // made at that end's code, and the model flags the decisions counted while the DACs settle
  task automatic case_settle_zero();
    status_t status;
    int      trim[4];
    int      unused_thr[4];
    begin_case("settle_zero");
    write_register(AddrWindow, 32'h0800_0804);
    run_sequence(32'h1, status);
    check(status.done && status.state == StateHold, describe(status));
    // four windows (two ends, two pairs) of CAL_WORDS words
    check(end_words == 16, $sformatf("%0d words summed at the ends of the trim range, not 16", end_words));
    check(stale_words == 0, $sformatf("%0d of %0d words summed at the ends of the trim range carry earlier codes",
                                      stale_words, end_words));
    read_codes(trim, unused_thr);
    check_trims_cancel(trim);
    gather_misses();
    check(case_misses > 0, "no counted decision flagged with the settle window left out");
    check(harness.slice.shortest_trim_ns < 1.0, $sformatf("%.3f ns from a trim change to the first counted decision",
                                                          harness.slice.shortest_trim_ns));
    check(harness.slice.shortest_thr_ns < 1.0, $sformatf("%.3f ns from a thr change to the first counted decision",
                                                         harness.slice.shortest_thr_ns));
    harness.slice.settle_misses = 0;
    case_misses = 0;
    end_case();
  endtask

  // The scan's own errors leave PRBS.ERRORS when it returns the trained codes, and lock is kept
  task automatic case_count_after_scan();
    status_t status;
    begin_case("count_after_scan");
    run_sequence(32'h1, status);
    check(status.done && status.lock, describe(status));
    write_register(AddrCtrl, 32'h4);
    wait_margin_done(status);
    check(status.lock, "no lock after the scan");
    check_one_flipped_bit("after the margin scan");
    end_case();
  endtask

  // PRBS_SEL written in HOLD when the far end changes to PRBS31: lock drops, then relocks on PRBS31
  task automatic case_prbs_sel_in_hold();
    status_t status;
    int      words;
    bit      dropped;
    begin_case("prbs_sel_in_hold");
    run_sequence(32'h1, status);
    check(status.done && status.lock, describe(status));
    harness.pattern = PatternPrbs31;
    write_register(AddrPrbsSel, 32'h1);
    dropped = 1'b0;
    for (words = 0; words < 2000; words++) begin
      @(negedge harness.clk_word);
      if (!harness.dut.lock) dropped = 1'b1;
      if (dropped && harness.dut.lock) break;
    end
    check(dropped, "lock never dropped after the new PRBS_SEL");
    check(harness.dut.lock, $sformatf("no lock %0d word clocks after the new PRBS_SEL", words));
    wait_words(200);
    check_one_flipped_bit("after relock on PRBS31");
    end_case();
  endtask

  // MAIN
  initial begin
    string path;
    real   largest_level_mv;
    real   positive[4];
    real   negative[4];

    cases = 0;
    failures = 0;
    positive = '{20.0, 14.0, 26.0, 8.0};
    negative = '{-20.0, -26.0, -14.0, -8.0};

    if (!$value$plusargs("params=%s", path)) $fatal(1, "+params=FILE is missing");
    params = read_params(path);
    harness.slice.load(params);
    harness.slice.survey(chosen_boost, harness.tau_ps, largest_level_mv);
    $display("model: boost %0d, phase %.3f ps, largest class level %.1f mV", chosen_boost, harness.tau_ps,
             largest_level_mv);

    case_normal();
    case_h1_reset("h1_reset_high", 60);
    case_h1_reset("h1_reset_low", -60);
    case_offset("offset_positive", positive);
    case_offset("offset_negative", negative);
    case_offset_out_of_range();
    case_input_not_quiet();
    case_trim_polarity();
    case_threshold_out_of_range();
    case_no_lock();
    case_apb_errors();
    case_register_reset();
    case_prbs31();
    case_margin_scan();
    case_cal_timeout(200);
    case_train_timeout(150);
    case_prbs_count_at_done();
    case_margin_scan_prbs31();
    case_prbs_clear_in_training();
    case_lost_lock_in_training();
    case_dfe_only();
    case_margin_start_with_clear();
    case_margin_unlocked();
    case_busy_write("busy_write_boost", AddrBoost, 32'h0, StateTrain);
    case_busy_write("busy_write_trim", AddrTrim, 32'h0505_0505, StateTrain);
    case_busy_write("busy_write_thr_e", AddrThrE, 32'h0000_1414, StateCalTrack);
    case_busy_write("busy_write_thr_o", AddrThrO, 32'h0000_1414, StateCalTrack);
    case_timeout_at_release();
    case_settle_zero();
    case_count_after_scan();
    case_prbs_sel_in_hold();

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
