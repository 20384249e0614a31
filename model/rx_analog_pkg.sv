// Parameter file reader and the eye arithmetic shared by the slice models and their benches.
package rx_analog_pkg;

  localparam int Boosts = 8;
  localparam int Slicers = 4;                  // eh, el, oh, ol
  localparam real DemuxPeriodPs = 1000.0;      // sixteen symbols a clk_demux cycle

  // PARAMETERS
  typedef struct {
    string corner;
    real   ui_ps;
    int    samples_per_ui;
    real   response_start_ps;
    int    response_samples;
    real   response_mv[][];                    // [boost][sample]
    real   limit_mv;
    int    thr_code[];
    real   thr_mv[];
    int    trim_code[];
    real   trim_mv[];
    real   slicer_offset_mv[Slicers];
    real   clock_insertion_ps;
    real   clock_duty_pct;
    real   cal_leak;
    real   noise_mv;
    real   thr_settle_ns;                      // code change at the pins to within one step
    real   trim_settle_ns;
  } model_params_t;

  // TEXT
  function automatic bit is_blank(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic void split_words(input string line, output string words[$]);
    int first = -1;
    words.delete();
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || is_blank(line.getc(i)) || line.getc(i) == "#") begin
        if (first >= 0) words.push_back(line.substr(first, i - 1));
        first = -1;
        if (i < line.len() && line.getc(i) == "#") break;
      end else if (first < 0) begin
        first = i;
      end
    end
  endfunction

  function automatic bit is_integer(string word);
    int start = 0;
    if (word.len() > 0 && (word.getc(0) == "+" || word.getc(0) == "-")) start = 1;
    if (start >= word.len()) return 0;
    for (int i = start; i < word.len(); i++) if (!is_digit(word.getc(i))) return 0;
    return 1;
  endfunction

  // Plain decimal with an optional exponent, so that nan, inf and trailing text are refused
  function automatic bit is_number(string word);
    int i = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
    while (i < word.len() && is_digit(word.getc(i))) begin
      i++;
      digits++;
    end
    if (i < word.len() && word.getc(i) == ".") begin
      i++;
      while (i < word.len() && is_digit(word.getc(i))) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < word.len() && (word.getc(i) == "e" || word.getc(i) == "E")) begin
      i++;
      if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-")) i++;
      while (i < word.len() && is_digit(word.getc(i))) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0) return 0;
    end
    return i == word.len();
  endfunction

  function automatic real absolute(real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic bit is_finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic real number_of(string word, string where);
    if (!is_number(word)) $fatal(1, "%s: '%s' is not a number", where, word);
    return word.atoreal();
  endfunction

  function automatic int integer_of(string word, string where);
    if (!is_integer(word)) $fatal(1, "%s: '%s' is not an integer", where, word);
    return word.atoi();
  endfunction

  function automatic void expect_count(int found, int count, string where);
    if (found != count) $fatal(1, "%s: %0d values where %0d belong", where, found, count);
  endfunction

  function automatic real single_number(input string words[$], input string where);
    expect_count(words.size() - 1, 1, where);
    return number_of(words[1], where);
  endfunction

  function automatic int single_integer(input string words[$], input string where);
    expect_count(words.size() - 1, 1, where);
    return integer_of(words[1], where);
  endfunction

  function automatic void read_table(input string words[$], input string where, output int codes[],
                                     output real values[]);
    int count;
    if (words.size() < 2) $fatal(1, "%s: the count is missing", where);
    count = integer_of(words[1], where);
    if (count < 2) $fatal(1, "%s: a table needs at least two codes", where);
    if (words.size() != 2 + 2 * count)
      $fatal(1, "%s: %0d values after the count where %0d pairs belong", where, words.size() - 2, count);
    codes = new[count];
    values = new[count];
    for (int i = 0; i < count; i++) begin
      codes[i] = integer_of(words[2 + 2 * i], where);
      values[i] = number_of(words[3 + 2 * i], where);
    end
  endfunction

  // PARAMETER FILE
  function automatic model_params_t read_params(string path);
    model_params_t params;
    int          file;
    int          line_number = 0;
    string       line;
    string       words[$];
    string       where;
    int          seen[string];
    real         responses[Boosts][$];
    string       items[15] = '{"corner", "ui_ps", "samples_per_ui", "response_start_ps",
                               "response_samples", "limit_mv", "thr_table", "trim_table",
                               "slicer_offset_mv", "clock_insertion_ps", "clock_duty_pct",
                               "cal_leak", "noise_mv", "thr_settle_ns", "trim_settle_ns"};

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the parameter file '%s'", path);

    while ($fgets(line, file) > 0) begin
      line_number++;
      split_words(line, words);
      if (words.size() == 0) continue;
      where = $sformatf("%s line %0d (%s)", path, line_number, words[0]);

      case (words[0])
        "corner": begin
          expect_count(words.size() - 1, 1, where);
          params.corner = words[1];
        end
        "ui_ps":                params.ui_ps = single_number(words, where);
        "samples_per_ui":       params.samples_per_ui = single_integer(words, where);
        "response_start_ps":    params.response_start_ps = single_number(words, where);
        "response_samples":     params.response_samples = single_integer(words, where);
        "response": begin
          int boost;
          if (words.size() < 2) $fatal(1, "%s: the boost is missing", where);
          boost = integer_of(words[1], where);
          if (boost < 0 || boost >= Boosts) $fatal(1, "%s: boost %0d is not 0 to 7", where, boost);
          if (seen.exists($sformatf("response %0d", boost)))
            $fatal(1, "%s: boost %0d appears twice", where, boost);
          seen[$sformatf("response %0d", boost)] = 1;
          for (int i = 2; i < words.size(); i++) responses[boost].push_back(number_of(words[i], where));
        end
        "limit_mv":             params.limit_mv = single_number(words, where);
        "thr_table":            read_table(words, where, params.thr_code, params.thr_mv);
        "trim_table":           read_table(words, where, params.trim_code, params.trim_mv);
        "slicer_offset_mv": begin
          expect_count(words.size() - 1, Slicers, where);
          for (int i = 0; i < Slicers; i++) params.slicer_offset_mv[i] = number_of(words[1 + i], where);
        end
        "clock_insertion_ps":   params.clock_insertion_ps = single_number(words, where);
        "clock_duty_pct":       params.clock_duty_pct = single_number(words, where);
        "cal_leak":             params.cal_leak = single_number(words, where);
        "noise_mv":             params.noise_mv = single_number(words, where);
        "thr_settle_ns":        params.thr_settle_ns = single_number(words, where);
        "trim_settle_ns":       params.trim_settle_ns = single_number(words, where);
        default: $fatal(1, "%s: unknown item", where);
      endcase

      if (words[0] != "response") begin
        if (seen.exists(words[0])) $fatal(1, "%s: the item appears twice", where);
        seen[words[0]] = 1;
      end
    end
    $fclose(file);

    // COMPLETENESS
    foreach (items[i]) if (!seen.exists(items[i])) $fatal(1, "%s: item %s is missing", path, items[i]);
    for (int boost = 0; boost < Boosts; boost++)
      if (!seen.exists($sformatf("response %0d", boost)))
        $fatal(1, "%s: the response of boost %0d is missing", path, boost);

    if (!(params.ui_ps > 0.0)) $fatal(1, "%s: ui_ps must be positive", path);
    if (params.samples_per_ui < 1) $fatal(1, "%s: samples_per_ui must be positive", path);
    if (params.response_samples < 2) $fatal(1, "%s: response_samples must be at least 2", path);
    if (!(params.thr_settle_ns > 0.0)) $fatal(1, "%s: thr_settle_ns must be positive", path);
    if (!(params.trim_settle_ns > 0.0)) $fatal(1, "%s: trim_settle_ns must be positive", path);

    params.response_mv = new[Boosts];
    for (int boost = 0; boost < Boosts; boost++) begin
      if (responses[boost].size() != params.response_samples)
        $fatal(1, "%s: the response of boost %0d has %0d samples, not %0d", path, boost,
               responses[boost].size(), params.response_samples);
      params.response_mv[boost] = new[params.response_samples];
      foreach (responses[boost][i]) params.response_mv[boost][i] = responses[boost][i];
    end
    return params;
  endfunction

  // CODES
  function automatic int from_sign_magnitude(logic [7:0] pins, int width);
    int magnitude = 0;
    for (int i = 0; i < width - 1; i++) if (pins[i]) magnitude += 1 << i;
    return pins[width - 1] ? -magnitude : magnitude;
  endfunction

  // PATTERNS
  function automatic void prbs7(input int count, input int seed, output bit bits[]);
    logic [6:0] state = seed[6:0];
    if (seed <= 0 || seed >= 128) $fatal(1, "a PRBS7 seed is a nonzero 7-bit value, not %0d", seed);
    bits = new[count];
    for (int i = 0; i < count; i++) begin
      bit next = state[6] ^ state[5];
      state = {state[5:0], next};
      bits[i] = next;
    end
  endfunction

  // EYES
  // Mean slicer input of each class (previous bit, current bit); index 2*previous + current
  function automatic void class_levels(const ref real samples[][], const ref bit bits[], input int column,
                                       output real level_mv[4]);
    real sum[4];
    int  count[4];
    for (int i = 0; i < 4; i++) begin
      sum[i] = 0.0;
      count[i] = 0;
    end
    for (int k = 1; k < bits.size(); k++) begin
      bit [1:0] index = {bits[k - 1], bits[k]};
      sum[index] += samples[k][column];
      count[index]++;
    end
    for (int i = 0; i < 4; i++) begin
      if (count[i] == 0) $fatal(1, "no bit of class (%0d,%0d) for its level", i / 2, i % 2);
      level_mv[i] = sum[i] / real'(count[i]);
    end
  endfunction

  // After a 1 the bit meets thr_high, after a 0 thr_low; the first row only serves as a previous
  // bit. The height at one phase is twice the smallest distance of a sample to its threshold.
  function automatic real eye_height(const ref real samples[][], const ref bit bits[], input int column,
                                     input real thr_high, input real thr_low);
    real height = 1.0e300;
    for (int k = 1; k < bits.size(); k++) begin
      real margin = 2.0 * (bits[k] ? 1.0 : -1.0) * (samples[k][column] - (bits[k - 1] ? thr_high : thr_low));
      if (margin < height) height = margin;
    end
    return height;
  endfunction

  // Height at one column, and width over the columns about it where the height stays positive
  function automatic void eye_at(const ref real samples[][], const ref bit bits[], input real thr_high,
                                 input real thr_low, input real offsets[], input int column, input real ui_ps,
                                 output real height_mv, output real width_ui);
    real height[] = new[offsets.size()];
    int  low;
    int  high;
    real step_ps;

    if (samples.size() != bits.size() || bits.size() < 2 || column < 0 || column >= offsets.size())
      $fatal(1, "the eye needs one row of samples per bit, at least two bits and a column inside the offsets");
    check_classes(samples, bits, offsets.size());
    foreach (height[p]) height[p] = eye_height(samples, bits, p, thr_high, thr_low);
    height_mv = height[column];
    width_ui = 0.0;
    if (height[column] <= 0.0) return;
    low = column;
    while (low > 0 && height[low - 1] > 0.0) low--;
    high = column;
    while (high < offsets.size() - 1 && height[high + 1] > 0.0) high++;
    step_ps = offsets.size() > 1 ? (offsets[offsets.size() - 1] - offsets[0]) / real'(offsets.size() - 1) : 0.0;
    width_ui = (offsets[high] - offsets[low] + step_ps) / ui_ps;
  endfunction

  function automatic void check_classes(const ref real samples[][], const ref bit bits[], input int columns);
    bit found[4] = '{0, 0, 0, 0};
    foreach (samples[k])
      if (samples[k].size() != columns) $fatal(1, "the eye needs one sample per phase in each row");
    for (int k = 1; k < bits.size(); k++) found[2 * int'(bits[k - 1]) + int'(bits[k])] = 1;
    foreach (found[i])
      if (!found[i]) $fatal(1, "no bit of class (%0d,%0d) to judge the eye", i / 2, i % 2);
  endfunction

  // Height at the best phase, and width over the phases about it where the height stays positive
  function automatic void inner_eye(const ref real samples[][], const ref bit bits[], input real thr_high,
                                    input real thr_low, input real phases[], input real ui_ps,
                                    output real height_mv, output real width_ui,
                                    output real best_phase_ps);
    real height[] = new[phases.size()];
    int  best = 0;
    int  low;
    int  high;
    real step_ps;

    if (samples.size() != bits.size() || bits.size() < 2 || phases.size() < 1)
      $fatal(1, "the eye needs one row of samples per bit, at least two bits and one phase");
    check_classes(samples, bits, phases.size());

    foreach (height[p]) height[p] = eye_height(samples, bits, p, thr_high, thr_low);
    foreach (height[p]) if (height[p] > height[best]) best = p;
    height_mv = height[best];
    best_phase_ps = phases[best];
    width_ui = 0.0;
    if (height[best] <= 0.0) return;
    low = best;
    while (low > 0 && height[low - 1] > 0.0) low--;
    high = best;
    while (high < phases.size() - 1 && height[high + 1] > 0.0) high++;
    step_ps = phases.size() > 1 ? (phases[phases.size() - 1] - phases[0]) / real'(phases.size() - 1) : 0.0;
    width_ui = (phases[high] - phases[low] + step_ps) / ui_ps;
  endfunction

endpackage
