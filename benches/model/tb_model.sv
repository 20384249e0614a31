// Model bench: rx_logic calibrates and trains the real-number slice, then the model judges the codes.
module tb_model;
  import rx_analog_pkg::*;
  import rx_bench_pkg::*;

  rx_bench_harness harness ();

  // REGISTER ACCESS
  task automatic apb_write(input logic [11:0] address, input logic [31:0] value);
    logic [31:0] unused_read_value;
    logic        error;
    harness.apb_access(1'b1, address, value, unused_read_value, error);
    if (error) $fatal(1, "APB write to 0x%03h returned PSLVERR", address);
  endtask

  task automatic apb_read(input logic [11:0] address, output logic [31:0] value);
    logic error;
    harness.apb_access(1'b0, address, '0, value, error);
    if (error) $fatal(1, "APB read of 0x%03h returned PSLVERR", address);
  endtask

  // RESULTS
  int result_file;

  task automatic report(string name, string value);
    $display("%s = %s", name, value);
    if (result_file != 0) $fdisplay(result_file, "%s = %s", name, value);
  endtask

  // TRACE
  int            trace_file;
  int            word_clock;
  bit            tracing;
  bit            traced;
  logic [62:0]   last_trace;

  // state and codes as the slice sees them, eh oh el ol
  logic [62:0]   trace_now;
  assign trace_now = {harness.dut.state, harness.trim_eh, harness.trim_oh, harness.trim_el, harness.trim_ol,
                      harness.thr_eh, harness.thr_oh, harness.thr_el, harness.thr_ol};

  always @(negedge harness.clk_word) begin
    if (tracing && trace_file != 0 && (!traced || trace_now != last_trace))
      $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", word_clock, trace_now[62:60],
                from_sign_magnitude({1'b0, harness.trim_eh}, 7), from_sign_magnitude({1'b0, harness.trim_oh}, 7),
                from_sign_magnitude({1'b0, harness.trim_el}, 7), from_sign_magnitude({1'b0, harness.trim_ol}, 7),
                from_sign_magnitude(harness.thr_eh, 8), from_sign_magnitude(harness.thr_oh, 8),
                from_sign_magnitude(harness.thr_el, 8), from_sign_magnitude(harness.thr_ol, 8));
    traced <= tracing;
    last_trace <= trace_now;
  end

  always @(posedge harness.clk_word) if (tracing) word_clock <= word_clock + 1;

  // TRAINING
  task automatic train(string result_path, string trace_path);
    int          chosen_boost;
    real         largest_level_mv;
    logic [31:0] value;
    logic [31:0] trim_value;
    logic [31:0] thr_even;
    logic [31:0] thr_odd;
    logic        finished;
    logic        failed;
    int          trained_boost;
    int          trim[4];
    int          thr[4];
    real         height_mv;
    real         width_ui;
    real         unused_phase_ps;

    // boost and phase from the model
    harness.slice.survey(chosen_boost, harness.tau_ps, largest_level_mv);

    result_file = $fopen(result_path, "w");
    if (result_file == 0) $fatal(1, "cannot write the result file '%s'", result_path);
    if (trace_path != "") begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "cannot write the trace file '%s'", trace_path);
      $fdisplay(trace_file, "# word_clock state trim_eh trim_oh trim_el trim_ol thr_eh thr_oh thr_el thr_ol");
    end
    report("class_level_fs", $sformatf("%.4f", largest_level_mv / harness.slice.slicer_eh.full_scale_mv()));

    // reset, boost, start
    harness.hold_reset();
    harness.release_reset();
    apb_write(AddrBoost, 32'(chosen_boost));
    apb_write(AddrCtrl, 32'h1);
    tracing = 1'b1;

    while (!harness.done && !harness.fail && word_clock < WordClockLimit) @(posedge harness.clk_word);

    // read back
    apb_read(AddrBoost, value);
    trained_boost = int'(value[2:0]);
    report("boost", $sformatf("%0d", trained_boost));
    report("phase_ps", $sformatf("%.3f", harness.tau_ps));
    apb_read(AddrStatus, value);
    finished = value[4];
    failed = value[5];
    report("done", $sformatf("%0d", value[4]));
    report("fail_cause", $sformatf("%0d", value[10:8]));
    report("fail_slicer", $sformatf("%0d", value[13:12]));
    if (finished) begin
      apb_read(AddrCycles, value);
      report("training_cycles", $sformatf("%0d", value[15:0]));
    end
    apb_read(AddrTrim, trim_value);
    apb_read(AddrThrE, thr_even);
    apb_read(AddrThrO, thr_odd);
    decode_codes(trim_value, thr_even, thr_odd, trim, thr);
    report("trim_eh", $sformatf("%0d", trim[0]));
    report("trim_el", $sformatf("%0d", trim[1]));
    report("trim_oh", $sformatf("%0d", trim[2]));
    report("trim_ol", $sformatf("%0d", trim[3]));
    report("thr_eh", $sformatf("%0d", thr[0]));
    report("thr_el", $sformatf("%0d", thr[1]));
    report("thr_oh", $sformatf("%0d", thr[2]));
    report("thr_ol", $sformatf("%0d", thr[3]));
    apb_read(AddrLevelE, value);
    report("level_s_e", $sformatf("%0d", field(value, 0, 8)));
    report("level_d_e", $sformatf("%0d", field(value, 8, 8)));
    apb_read(AddrLevelO, value);
    report("level_s_o", $sformatf("%0d", field(value, 0, 8)));
    report("level_d_o", $sformatf("%0d", field(value, 8, 8)));
    tracing = 1'b0;

    // shortest time from a code change at the pins to a decision the sequencer counted
    if (harness.slice.shortest_thr_ns < 1.0e299)
      report("thr_settle_window_ns", $sformatf("%.3f", harness.slice.shortest_thr_ns));
    if (harness.slice.shortest_trim_ns < 1.0e299)
      report("trim_settle_window_ns", $sformatf("%.3f", harness.slice.shortest_trim_ns));

    // model eye at the trained codes of the even slicers, then with both thresholds at 0 mV
    harness.slice.periodic_eye(trained_boost, harness.slice.slicer_eh.threshold_at(thr[0], trim[0]),
                               harness.slice.slicer_el.threshold_at(thr[1], trim[1]), height_mv, width_ui,
                               unused_phase_ps);
    report("eye_mv", $sformatf("%.2f", height_mv));
    report("eye_ui", $sformatf("%.4f", width_ui));
    harness.slice.periodic_eye(trained_boost, 0.0, 0.0, height_mv, width_ui, unused_phase_ps);
    report("eye_dfe_off_mv", $sformatf("%.2f", height_mv));
    report("eye_dfe_off_ui", $sformatf("%.4f", width_ui));

    $fclose(result_file);
    if (trace_file != 0) $fclose(trace_file);
    if (!finished && !failed)
      $fatal(1, "the sequence neither finished nor failed within %0d word clocks", WordClockLimit);
    if (harness.slice.settle_misses != 0)
      $error("%0d counted decisions were made before the DACs settled, the first: %s", harness.slice.settle_misses,
             harness.slice.first_miss);
  endtask

  // LANE EYE
  function automatic int result_code(string values[string], string name, string path);
    if (!values.exists(name)) $fatal(1, "%s: %s is missing", path, name);
    if (!is_integer(values[name])) $fatal(1, "%s: %s = '%s' is not an integer", path, name, values[name]);
    return values[name].atoi();
  endfunction

  task automatic lane_eye(string result_path);
    string bits_path;
    int    first;
    int    last;
    int    file;
    int    line_number = 0;
    string line;
    string words[$];
    string values[string];
    bit    sent[$];
    bit    sent_bits[];
    bit    pattern[];
    int    trained_boost;
    real   tau_ps;
    real   thresholds_mv[4];
    real   heights_mv[2];
    real   widths_ui[2];

    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "+bits=FILE is missing");
    if (!$value$plusargs("first=%d", first)) $fatal(1, "+first=K is missing");
    if (!$value$plusargs("last=%d", last)) $fatal(1, "+last=M is missing");

    // trained codes and the sampling phase
    file = $fopen(result_path, "r");
    if (file == 0) $fatal(1, "cannot open the result file '%s'", result_path);
    while ($fgets(line, file) > 0) begin
      line_number++;
      split_words(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 3 || words[1] != "=")
        $fatal(1, "%s line %0d is not 'name = value'", result_path, line_number);
      values[words[0]] = words[2];
    end
    $fclose(file);
    if (result_code(values, "done", result_path) != 1) $fatal(1, "%s: the training did not finish", result_path);
    trained_boost = result_code(values, "boost", result_path);
    if (trained_boost < 0 || trained_boost >= Boosts)
      $fatal(1, "%s: boost %0d is not 0 to 7", result_path, trained_boost);
    if (!values.exists("phase_ps")) $fatal(1, "%s: phase_ps is missing", result_path);
    tau_ps = number_of(values["phase_ps"], result_path);
    // thr_high may lie below thr_low: training finds a negative h1 on a channel that has one
    thresholds_mv[0] = harness.slice.slicer_eh.threshold_at(result_code(values, "thr_eh", result_path),
                                                            result_code(values, "trim_eh", result_path));
    thresholds_mv[1] = harness.slice.slicer_el.threshold_at(result_code(values, "thr_el", result_path),
                                                            result_code(values, "trim_el", result_path));
    thresholds_mv[2] = 0.0;
    thresholds_mv[3] = 0.0;

    // bits sent from time zero
    file = $fopen(bits_path, "r");
    if (file == 0) $fatal(1, "cannot open the bits file '%s'", bits_path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      split_words(line, words);
      if (words.size() != 1 || (words[0] != "0" && words[0] != "1"))
        $fatal(1, "%s line %0d is not a single 0 or 1", bits_path, line_number);
      sent.push_back(words[0] == "1");
    end
    $fclose(file);
    sent_bits = new[sent.size()];
    foreach (sent[i]) sent_bits[i] = sent[i];

    // the lane's bits after the idle line, then the periodic PRBS7 over two periods, so that every
    // bit meets both phases
    harness.slice.sampling_eye(trained_boost, sent_bits, 1'b0, first, last, tau_ps, thresholds_mv, heights_mv,
                               widths_ui);
    $display("lane_eye_mv = %.3f", heights_mv[0]);
    $display("lane_eye_ui = %.4f", widths_ui[0]);
    $display("lane_eye_dfe_off_mv = %.3f", heights_mv[1]);
    $display("lane_eye_dfe_off_ui = %.4f", widths_ui[1]);
    prbs7(127, 'h7F, pattern);
    harness.slice.sampling_eye(trained_boost, pattern, 1'b1, -1, 253, tau_ps, thresholds_mv, heights_mv, widths_ui);
    $display("steady_eye_mv = %.3f", heights_mv[0]);
    $display("steady_eye_ui = %.4f", widths_ui[0]);
    $display("steady_eye_dfe_off_mv = %.3f", heights_mv[1]);
  endtask

  // MAIN
  initial begin
    string         params_path;
    string         result_path;
    string         trace_path;
    string         mode;
    model_params_t params;

    trace_path = "";
    mode = "train";

    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is missing");
    if (!$value$plusargs("result=%s", result_path)) $fatal(1, "+result=FILE is missing");
    void'($value$plusargs("trace=%s", trace_path));
    void'($value$plusargs("mode=%s", mode));
    params = read_params(params_path);
    harness.slice.load(params);

    case (mode)
      "train": train(result_path, trace_path);
      "eye": lane_eye(result_path);
      default: $fatal(1, "+mode=%s is neither train nor eye", mode);
    endcase
    $finish;
  end

endmodule
