// Channel, termination, CTLE and gain stage as a symbol response followed by a tanh limit.
module rx_frontend_model
  import rx_analog_pkg::*;
(
  input logic [2:0] boost_i,
  input logic       cal_i
);

  localparam int HistoryDepth = 4096;          // symbols kept for the live input
  localparam real GridSlack = 1e-6;            // rounding allowance on the response grid

  real     ui_ps;
  real     start_ps;                           // first response sample after the symbol start
  real     step_ps;
  int      samples_per_ui;
  int      samples;
  real     response_mv[][];
  real     limit_mv;                           // A of y = A tanh(x / A)
  real     cal_leak;                           // share of the live input that passes with cal high
  real     noise_mv;
  longint unsigned noise_state;

  real     symbol_q[];
  int      newest;                             // index of the last symbol taken, -1 before the first

  // TAP CACHE
  bit      cached[2];
  real     cached_phase_ps[2];
  int      cached_boost[2];
  int      cached_first[2];
  real     cached_tap_mv[2][];
  int      replace;

  // LOADING
  task automatic load(model_params_t params);
    ui_ps = params.ui_ps;
    start_ps = params.response_start_ps;
    samples_per_ui = params.samples_per_ui;
    step_ps = params.ui_ps / real'(samples_per_ui);
    samples = params.response_samples;
    response_mv = new[Boosts];
    foreach (response_mv[b]) begin
      response_mv[b] = new[samples];
      foreach (params.response_mv[b][i]) begin
        if (!is_finite(params.response_mv[b][i])) $fatal(1, "response of boost %0d: sample %0d is not finite", b, i);
        response_mv[b][i] = params.response_mv[b][i];
      end
      if (!(response_mv[b][main_cursor(b)] > 0.0))
        $fatal(1, "response of boost %0d: the main cursor is not positive", b);
    end
    limit_mv = params.limit_mv;
    if (!(limit_mv > 0.0) || !is_finite(limit_mv)) $fatal(1, "limit_mv must be positive, not %g", limit_mv);
    cal_leak = params.cal_leak;
    if (!(cal_leak >= 0.0 && cal_leak <= 1.0)) $fatal(1, "cal_leak must lie in 0 to 1, not %g", cal_leak);
    noise_mv = params.noise_mv;
    if (!(noise_mv >= 0.0) || !is_finite(noise_mv)) $fatal(1, "noise_mv must not be negative, not %g", noise_mv);

    // The live input is computed a nanosecond at a time from the symbols already sent.
    if (start_ps < 0.0) $fatal(1, "response_start_ps must not be negative, not %g", start_ps);
    if ((start_ps + real'(samples) * step_ps) / ui_ps > real'(HistoryDepth - 64))
      $fatal(1, "the response spans more symbols than the model keeps");
    restart(64'd1);
  endtask

  task automatic restart(longint unsigned seed);
    symbol_q = new[HistoryDepth];
    newest = -1;
    cached = '{1'b0, 1'b0};
    replace = 0;
    noise_state = seed;
  endtask

  // RESPONSE
  function automatic int main_cursor(int boost);
    int peak = 0;
    for (int i = 1; i < samples; i++) if (response_mv[boost][i] > response_mv[boost][peak]) peak = i;
    return peak;
  endfunction

  function automatic real grid_phase_ps(int index);
    return start_ps + real'(index) * step_ps;
  endfunction

  // p(t), t after the symbol start, linear between samples and zero outside the record
  function automatic real response_at(int boost, real time_ps);
    real position = (time_ps - start_ps) / step_ps;
    int  index;
    real fraction;
    // phases and taps lie on the response grid, so a rounding error must not drop an end sample
    if (position < 0.0 && position > -GridSlack) position = 0.0;
    if (position > real'(samples - 1) && position < real'(samples - 1) + GridSlack) position = real'(samples - 1);
    if (position < 0.0 || position > real'(samples - 1)) return 0.0;
    index = int'($floor(position));
    if (index == samples - 1) return response_mv[boost][index];
    fraction = position - real'(index);
    return response_mv[boost][index] + fraction * (response_mv[boost][index + 1] - response_mv[boost][index]);
  endfunction

  function automatic real limit(real linear_mv);
    return limit_mv * $tanh(linear_mv / limit_mv);
  endfunction

  // Taps p(phase + m UI) for m = first .. first + size - 1, so that the linear input of symbol n
  // sampled phase_ps after its start is the sum over m of a(n - m) times tap m
  function automatic void taps(input int boost, input real phase_ps, output int first, output real tap_mv[]);
    int last;
    first = int'($ceil((start_ps - phase_ps) / ui_ps - GridSlack));
    last = int'($floor((start_ps + real'(samples - 1) * step_ps - phase_ps) / ui_ps + GridSlack));
    tap_mv = new[last >= first ? last - first + 1 : 0];
    foreach (tap_mv[i]) tap_mv[i] = response_at(boost, phase_ps + real'(first + i) * ui_ps);
  endfunction

  // LIVE INPUT
  task automatic take(real symbol);
    newest++;
    symbol_q[newest % HistoryDepth] = symbol;
  endtask

  // Slicer input of symbol n, sampled phase_ps after it starts at the transmitter. The taps of the
  // last two phases asked for are kept, because the even and odd phases alternate.
  function automatic real input_mv(int symbol, real phase_ps);
    int  entry = -1;
    real linear_mv = 0.0;
    real output_mv;
    int  newest_needed;
    int  oldest_needed;

    for (int i = 0; i < 2; i++)
      if (cached[i] && cached_phase_ps[i] == phase_ps && cached_boost[i] == int'(boost_i)) entry = i;
    if (entry < 0) begin
      entry = replace;
      replace = 1 - replace;
      cached[entry] = 1'b1;
      cached_phase_ps[entry] = phase_ps;
      cached_boost[entry] = int'(boost_i);
      taps(int'(boost_i), phase_ps, cached_first[entry], cached_tap_mv[entry]);
    end

    newest_needed = symbol - cached_first[entry];
    oldest_needed = symbol - cached_first[entry] - cached_tap_mv[entry].size() + 1;
    if (newest_needed > newest) $fatal(1, "symbol %0d needs symbol %0d, not yet sent", symbol, newest_needed);
    if (oldest_needed <= newest - HistoryDepth) $fatal(1, "symbol %0d needs a symbol no longer kept", symbol);
    foreach (cached_tap_mv[entry][i]) begin
      int k = newest_needed - i;
      if (k >= 0) linear_mv += symbol_q[k % HistoryDepth] * cached_tap_mv[entry][i];
    end
    output_mv = limit(linear_mv);
    if (cal_i) output_mv = cal_leak * output_mv;
    return output_mv + noise_mv * gaussian();
  endfunction

  // NOISE
  // splitmix64 for the uniforms, then Box-Muller
  function automatic real uniform();
    longint unsigned mixed;
    noise_state = noise_state + 64'h9E37_79B9_7F4A_7C15;
    mixed = noise_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    mixed = mixed ^ (mixed >> 31);
    return real'(mixed >> 11) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(1.0 - uniform()));
    return radius * $cos(2.0 * 3.14159265358979323846 * uniform());
  endfunction

  // PATTERN INPUT
  // Noiseless slicer input of bits first to last of a pattern sent from time zero, each sampled
  // phase_ps after its start. A periodic pattern repeats both ways. Otherwise the line is idle
  // (no differential signal) before the pattern, as the lane's channel is before its transmitter
  // starts, and holds the last bit after it.
  function automatic void pattern_inputs(input int boost, input bit bits[], input real phase_ps, input bit periodic,
                                         input int first, input int last, output real inputs_mv[]);
    int  tap_first;
    real tap_mv[];
    int  count = bits.size();
    taps(boost, phase_ps, tap_first, tap_mv);
    inputs_mv = new[last - first + 1];
    foreach (inputs_mv[row]) begin
      real linear_mv = 0.0;
      int  k = first + row - tap_first;
      int  position = ((k % count) + count) % count;
      foreach (tap_mv[i]) begin
        if (periodic) begin
          linear_mv += bits[position] ? tap_mv[i] : -tap_mv[i];
          position = position == 0 ? count - 1 : position - 1;
        end else if (k - i >= 0) begin
          position = k - i >= count ? count - 1 : k - i;
          linear_mv += bits[position] ? tap_mv[i] : -tap_mv[i];
        end
      end
      inputs_mv[row] = limit(linear_mv);
    end
  endfunction

endmodule
