// StrongARM slicer whose threshold follows its measured thr and trim DAC tables.
module rx_slicer_model
  import rx_analog_pkg::*;
(
  input logic [6:0] trim_i,                    // sign-magnitude
  input logic [7:0] thr_i                      // sign-magnitude
);

  real offset_mv;                              // threshold at thr 0 and trim 0
  real thr_scale;                              // thr DAC gain against its table
  int  trim_sign;                              // -1 decodes the trim sign backwards
  int  thr_code[];
  real thr_mv[];
  int  trim_code[];
  real trim_mv[];
  real thr_settle_ns;                          // a code change at the pins to within one step
  real trim_settle_ns;
  real thr_changed_ns;                         // simulation time of the last change at the pins
  real trim_changed_ns;
  bit  thr_changed;
  bit  trim_changed;

  // LOADING
  task automatic load(model_params_t params, int slicer);
    thr_code = params.thr_code;
    thr_mv = params.thr_mv;
    trim_code = params.trim_code;
    trim_mv = params.trim_mv;
    check_table("thr_table", thr_code, thr_mv, 127);
    check_table("trim_table", trim_code, trim_mv, 63);
    offset_mv = params.slicer_offset_mv[slicer];
    if (!is_finite(offset_mv)) $fatal(1, "slicer_offset_mv of slicer %0d is not finite", slicer);
    thr_scale = 1.0;
    trim_sign = 1;
    thr_settle_ns = params.thr_settle_ns;
    trim_settle_ns = params.trim_settle_ns;
  endtask

  // SETTLING
  // The event control stands inside the process: Verilator made a block sensitive to the pins
  // alone a combinational one and took $realtime once, at time 0.
  always begin
    @(thr_i);
    thr_changed_ns = $realtime / 1ns;
    thr_changed = 1'b1;
  end

  always begin
    @(trim_i);
    trim_changed_ns = $realtime / 1ns;
    trim_changed = 1'b1;
  end

  // Time from the last code change at the pins to an instant, 1e300 ns before any change
  function automatic real thr_age_ns(real instant_ns);
    return thr_changed ? instant_ns - thr_changed_ns : 1.0e300;
  endfunction

  function automatic real trim_age_ns(real instant_ns);
    return trim_changed ? instant_ns - trim_changed_ns : 1.0e300;
  endfunction

  function automatic void check_table(string name, int codes[], real values[], int reach);
    for (int i = 0; i < codes.size(); i++) begin
      if (!is_finite(values[i])) $fatal(1, "%s: the value at code %0d is not finite", name, codes[i]);
      if (i > 0 && codes[i] <= codes[i - 1]) $fatal(1, "%s: codes do not rise at code %0d", name, codes[i]);
      if (i > 0 && values[i] <= values[i - 1])
        $fatal(1, "%s: the threshold does not rise strictly at code %0d", name, codes[i]);
    end
    if (codes[0] > -reach || codes[codes.size() - 1] < reach)
      $fatal(1, "%s: codes %0d to %0d do not span -%0d to %0d", name, codes[0], codes[codes.size() - 1],
             reach, reach);
  endfunction

  // THRESHOLD
  function automatic real table_mv(string name, int codes[], real values[], int code);
    if (code < codes[0] || code > codes[codes.size() - 1])
      $fatal(1, "%s: code %0d lies outside the table", name, code);
    for (int i = 1; i < codes.size(); i++)
      if (code <= codes[i])
        return values[i - 1]
               + (values[i] - values[i - 1]) * real'(code - codes[i - 1]) / real'(codes[i] - codes[i - 1]);
    return values[codes.size() - 1];
  endfunction

  // Threshold for two's complement codes
  function automatic real threshold_at(int thr, int trim);
    real thr_part = table_mv("thr_table", thr_code, thr_mv, thr) - table_mv("thr_table", thr_code, thr_mv, 0);
    real trim_part = table_mv("trim_table", trim_code, trim_mv, trim_sign * trim)
                   - table_mv("trim_table", trim_code, trim_mv, 0);
    return offset_mv + thr_scale * thr_part + trim_part;
  endfunction

  // Smaller of the thr DAC's reach above and below its code 0
  function automatic real full_scale_mv();
    real zero = table_mv("thr_table", thr_code, thr_mv, 0);
    real above = thr_scale * (table_mv("thr_table", thr_code, thr_mv, 127) - zero);
    real below = thr_scale * (zero - table_mv("thr_table", thr_code, thr_mv, -127));
    return above < below ? above : below;
  endfunction

  function automatic real threshold_mv();
    return threshold_at(from_sign_magnitude(thr_i, 8), from_sign_magnitude({1'b0, trim_i}, 7));
  endfunction

  function automatic bit decide(real input_mv);
    return input_mv > threshold_mv();
  endfunction

endmodule
