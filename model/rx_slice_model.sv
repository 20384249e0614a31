// Analog slice: front end, clock path, four slicers with the unrolled DFE and the two 1:8 demuxes.
module rx_slice_model
  import rx_analog_pkg::*;
(
  input  logic        clk_demux_i,
  input  logic [15:0] tx_bits_i,               // symbols of the next nanosecond, bit 0 first
  input  logic        tx_idle_i,               // electrical idle instead of tx_bits_i
  input  real         tau_ps_i,
  input  logic [2:0]  boost_i,
  input  logic        cal_i,
  input  logic [1:0]  force_e_i,
  input  logic [1:0]  force_o_i,
  input  logic [6:0]  trim_eh_i,
  input  logic [6:0]  trim_el_i,
  input  logic [6:0]  trim_oh_i,
  input  logic [6:0]  trim_ol_i,
  input  logic [7:0]  thr_eh_i,
  input  logic [7:0]  thr_el_i,
  input  logic [7:0]  thr_oh_i,
  input  logic [7:0]  thr_ol_i,
  output logic [15:0] data_o                   // bit 0 the earliest, even positions from the even phase
);

  localparam int DecisionDepth = 1024;

  real ui_ps = 62.5;
  real even_ps;                                // sampling instants after the symbol start
  real odd_ps;
  int  edge_count;                             // clk_demux edges since the restart
  int  decided;                                // symbols decided so far
  bit  decision_q[];
  int  data_word;                              // word on data_o, -1 before the first

  // settling, of the slicer whose decision was picked
  real origin_ns;                              // simulation time of clk_demux edge 0
  real thr_age_ns[];                           // from the last code change to the sampling instant
  real trim_age_ns[];
  int  picked[];
  real shortest_thr_ns;                        // over the decisions counted since the restart
  real shortest_trim_ns;
  int  settle_misses;                          // counted decisions made before the DACs settled
  string first_miss;

  // BLOCKS
  rx_frontend_model frontend (
    .boost_i,
    .cal_i
  );

  rx_clock_model clock_path (
    .tau_ps_i,
    .even_ps_o (even_ps),
    .odd_ps_o  (odd_ps)
  );

  rx_slicer_model slicer_eh (.trim_i(trim_eh_i), .thr_i(thr_eh_i));
  rx_slicer_model slicer_el (.trim_i(trim_el_i), .thr_i(thr_el_i));
  rx_slicer_model slicer_oh (.trim_i(trim_oh_i), .thr_i(thr_oh_i));
  rx_slicer_model slicer_ol (.trim_i(trim_ol_i), .thr_i(thr_ol_i));

  // LOADING
  task automatic load(model_params_t params);
    ui_ps = params.ui_ps;
    if (16.0 * ui_ps != DemuxPeriodPs)
      $fatal(1, "ui_ps %g does not fit sixteen symbols into the 1 GHz demux clock", ui_ps);
    frontend.load(params);
    clock_path.load(params);
    slicer_eh.load(params, 0);
    slicer_el.load(params, 1);
    slicer_oh.load(params, 2);
    slicer_ol.load(params, 3);
    restart(64'd1);
  endtask

  task automatic restart(longint unsigned seed);
    frontend.restart(seed);
    edge_count = 0;
    decided = 0;
    decision_q = new[DecisionDepth];
    data_word = -1;
    thr_age_ns = new[DecisionDepth];
    trim_age_ns = new[DecisionDepth];
    picked = new[DecisionDepth];
    shortest_thr_ns = 1.0e300;
    shortest_trim_ns = 1.0e300;
    settle_misses = 0;
    first_miss = "";
  endtask

  // DFE AND DEMUX
  // On each clk_demux edge the slicers decide every sampling instant of the nanosecond that has
  // just ended, with the codes the slice held during it. A word leaves once all sixteen of its
  // decisions are made, so the latency follows tau.
  function automatic bit decide_next();
    int         n = decided;
    bit         even = n % 2 == 0;
    real        input_mv = frontend.input_mv(n, even ? even_ps : odd_ps);
    bit         high = even ? slicer_eh.decide(input_mv) : slicer_oh.decide(input_mv);
    bit         low = even ? slicer_el.decide(input_mv) : slicer_ol.decide(input_mv);
    logic [1:0] force_pins = even ? force_e_i : force_o_i;
    bit         previous = n > 0 ? decision_q[(n - 1) % DecisionDepth] : 1'b0;
    bit         pick_high = force_pins[1] || (!force_pins[0] && previous);  // 11 acts as H
    int         slicer = (even ? 0 : 2) + (pick_high ? 0 : 1);
    real        instant_ns = origin_ns + (real'(n) * ui_ps + (even ? even_ps : odd_ps)) / 1000.0;
    picked[n % DecisionDepth] = slicer;
    case (slicer)
      0: begin
        thr_age_ns[n % DecisionDepth] = slicer_eh.thr_age_ns(instant_ns);
        trim_age_ns[n % DecisionDepth] = slicer_eh.trim_age_ns(instant_ns);
      end
      1: begin
        thr_age_ns[n % DecisionDepth] = slicer_el.thr_age_ns(instant_ns);
        trim_age_ns[n % DecisionDepth] = slicer_el.trim_age_ns(instant_ns);
      end
      2: begin
        thr_age_ns[n % DecisionDepth] = slicer_oh.thr_age_ns(instant_ns);
        trim_age_ns[n % DecisionDepth] = slicer_oh.trim_age_ns(instant_ns);
      end
      default: begin
        thr_age_ns[n % DecisionDepth] = slicer_ol.thr_age_ns(instant_ns);
        trim_age_ns[n % DecisionDepth] = slicer_ol.trim_age_ns(instant_ns);
      end
    endcase
    return pick_high ? high : low;
  endfunction

  task automatic advance();
    real         now_ps = real'(edge_count) * DemuxPeriodPs;
    int          word;
    logic [15:0] decisions = '0;

    if (edge_count == 0) origin_ns = $realtime / 1ns;
    while (real'(decided) * ui_ps + (decided % 2 == 0 ? even_ps : odd_ps) < now_ps) begin
      decision_q[decided % DecisionDepth] = decide_next();
      decided++;
    end

    for (int i = 0; i < 16; i++) frontend.take(tx_idle_i ? 0.0 : (tx_bits_i[i] ? 1.0 : -1.0));

    word = decided / 16 - 1;
    if (word >= 0) for (int i = 0; i < 16; i++) decisions[i] = decision_q[(16 * word + i) % DecisionDepth];
    data_o <= decisions;
    data_word <= word;
    edge_count++;
  endtask

  always @(posedge clk_demux_i) advance();

  // SETTLING CHECK
  // The bench names each word whose decisions the sequencer sums. A decision counts as settled
  // when its sampling instant lies at least the measured settling time after the last code
  // change at its slicer's pins. The bench fails the run on any miss.
  function automatic void settling_of(input int slicer, output real thr_ns, output real trim_ns);
    case (slicer)
      0: begin
        thr_ns = slicer_eh.thr_settle_ns;
        trim_ns = slicer_eh.trim_settle_ns;
      end
      1: begin
        thr_ns = slicer_el.thr_settle_ns;
        trim_ns = slicer_el.trim_settle_ns;
      end
      2: begin
        thr_ns = slicer_oh.thr_settle_ns;
        trim_ns = slicer_oh.trim_settle_ns;
      end
      default: begin
        thr_ns = slicer_ol.thr_settle_ns;
        trim_ns = slicer_ol.trim_settle_ns;
      end
    endcase
  endfunction

  function automatic void check_counted(int word);
    string names[4] = '{"eh", "el", "oh", "ol"};
    if (word < 0 || 16 * word + 16 > decided || 16 * word < decided - DecisionDepth)
      $fatal(1, "word %0d is not among the decisions kept (%0d decided)", word, decided);
    for (int n = 16 * word; n < 16 * word + 16; n++) begin
      real thr_age = thr_age_ns[n % DecisionDepth];
      real trim_age = trim_age_ns[n % DecisionDepth];
      real thr_settle;
      real trim_settle;
      settling_of(picked[n % DecisionDepth], thr_settle, trim_settle);
      if (thr_age < shortest_thr_ns) shortest_thr_ns = thr_age;
      if (trim_age < shortest_trim_ns) shortest_trim_ns = trim_age;
      if (thr_age < thr_settle || trim_age < trim_settle) begin
        string message = thr_age < thr_settle
          ? $sformatf("symbol %0d of slicer %s was counted %.3f ns after a thr change, the thr DAC settles in %.3f ns",
                      n, names[picked[n % DecisionDepth]], thr_age, thr_settle)
          : $sformatf("symbol %0d of slicer %s was counted %.3f ns after a trim change, the trim settles in %.3f ns",
                      n, names[picked[n % DecisionDepth]], trim_age, trim_settle);
        settle_misses++;
        if (settle_misses == 1) first_miss = message;
      end
    end
  endfunction

  // ANALYSIS
  // Phases on the response grid within one UI either side of the main cursor
  function automatic void cursor_grid(input int boost, output real phases[]);
    int peak = frontend.main_cursor(boost);
    int first = peak - frontend.samples_per_ui < 0 ? 0 : peak - frontend.samples_per_ui;
    int last = peak + frontend.samples_per_ui > frontend.samples - 1 ? frontend.samples - 1
                                                                       : peak + frontend.samples_per_ui;
    phases = new[last - first + 1];
    foreach (phases[p]) phases[p] = frontend.grid_phase_ps(first + p);
  endfunction

  // Periodic PRBS7 (127 bits, seed 0x7F) at each phase; bit 126 heads the rows as bit 0's previous
  function automatic void periodic_samples(input int boost, input real phases[], output real samples[][],
                                           output bit bits[]);
    bit pattern[];
    prbs7(127, 'h7F, pattern);
    samples = new[128];
    bits = new[128];
    foreach (bits[row]) begin
      bits[row] = pattern[(row + 126) % 127];
      samples[row] = new[phases.size()];
    end
    foreach (phases[p]) begin
      real column[];
      frontend.pattern_inputs(boost, pattern, phases[p], 1'b1, -1, 126, column);
      foreach (column[row]) samples[row][p] = column[row];
    end
  endfunction

  // Phase of the largest inner eye against ideal thresholds, and the class levels there
  function automatic void ideal_eye(input int boost, output real tau_ps, output real height_mv,
                                    output real level_mv[4]);
    real phases[];
    real samples[][];
    bit  bits[];
    cursor_grid(boost, phases);
    periodic_samples(boost, phases, samples, bits);
    height_mv = -1.0e300;
    foreach (phases[p]) begin
      real level[4];
      real height;
      class_levels(samples, bits, p, level);
      height = eye_height(samples, bits, p, 0.5 * (level[3] + level[2]), 0.5 * (level[1] + level[0]));
      if (height > height_mv) begin
        height_mv = height;
        tau_ps = phases[p];
        level_mv = level;
      end
    end
  endfunction

  // Boost of the largest ideal inner eye (the first on a tie), its phase, and over all boosts the
  // largest magnitude of the (1,1) and (0,0) levels at each boost's own phase
  function automatic void survey(output int boost, output real tau_ps, output real largest_level_mv);
    real best_mv = -1.0e300;
    largest_level_mv = 0.0;
    for (int candidate = 0; candidate < Boosts; candidate++) begin
      real phase;
      real height;
      real level[4];
      ideal_eye(candidate, phase, height, level);
      if (height > best_mv) begin
        best_mv = height;
        boost = candidate;
        tau_ps = phase;
      end
      foreach (level[i])
        if ((i == 0 || i == 3) && absolute(level[i]) > largest_level_mv) largest_level_mv = absolute(level[i]);
    end
  endfunction

  // Class levels of the periodic PRBS7 at one phase, on or off the grid
  function automatic void levels_at(input int boost, input real phase_ps, output real level_mv[4]);
    real phases[] = new[1];
    real samples[][];
    bit  bits[];
    phases[0] = phase_ps;
    periodic_samples(boost, phases, samples, bits);
    class_levels(samples, bits, 0, level_mv);
  endfunction

  function automatic void periodic_eye(input int boost, input real thr_high, input real thr_low,
                                       output real height_mv, output real width_ui, output real phase_ps);
    real phases[];
    real samples[][];
    bit  bits[];
    cursor_grid(boost, phases);
    periodic_samples(boost, phases, samples, bits);
    inner_eye(samples, bits, thr_high, thr_low, phases, ui_ps, height_mv, width_ui, phase_ps);
  endfunction

  // Bits first to last of a pattern, each sampled at its own phase's instant for a CLK rise tau_ps
  // after the even symbols start, moved by each offset. Symbol n is even when n is even, as in
  // decide_next; a periodic pattern of odd length meets both phases in turn.
  function automatic void sampling_samples(input int boost, input bit pattern[], input bit periodic,
                                           input int first, input int last, input real tau_ps,
                                           input real offsets_ps[], output real samples[][], output bit bits[]);
    int count = pattern.size();
    if (!periodic && (first < 0 || last >= count))
      $fatal(1, "bits %0d to %0d do not lie inside the %0d bits sent", first, last, count);
    if (last - first < 1) $fatal(1, "the eye needs at least two bits, not %0d to %0d", first, last);
    samples = new[last - first + 1];
    bits = new[last - first + 1];
    for (int row = 0; row < last - first + 1; row++) begin
      int symbol = first + row;
      // the position is kept in its own signed variable: Verilator took the remainder of a
      // negative symbol as unsigned when the expression stood inside the index
      int position = ((symbol % count) + count) % count;
      bits[row] = pattern[position];
      samples[row] = new[offsets_ps.size()];
    end
    foreach (offsets_ps[p]) begin
      real even_column[];
      real odd_column[];
      frontend.pattern_inputs(boost, pattern, tau_ps + offsets_ps[p], periodic, first, last, even_column);
      frontend.pattern_inputs(boost, pattern, clock_path.odd_phase_ps(tau_ps) + offsets_ps[p], periodic, first, last,
                              odd_column);
      foreach (bits[row]) samples[row][p] = (first + row) % 2 == 0 ? even_column[row] : odd_column[row];
    end
  endfunction

  // Offsets of one UI either side of the sampling instant on the response grid; the middle one is zero
  function automatic void sampling_offsets(output real offsets_ps[], output int centre);
    centre = frontend.samples_per_ui;
    offsets_ps = new[2 * centre + 1];
    foreach (offsets_ps[p]) offsets_ps[p] = real'(p - centre) * frontend.step_ps;
  endfunction

  // Bits first to last of the sequence sent from time zero, at the sampling instants, against two
  // pairs of thresholds (the trained pair, then the pair for the eye without the DFE)
  function automatic void sampling_eye(input int boost, input bit pattern[], input bit periodic, input int first,
                                       input int last, input real tau_ps, input real thresholds_mv[4],
                                       output real heights_mv[2], output real widths_ui[2]);
    real offsets_ps[];
    int  centre;
    real samples[][];
    bit  bits[];
    sampling_offsets(offsets_ps, centre);
    sampling_samples(boost, pattern, periodic, first, last, tau_ps, offsets_ps, samples, bits);
    for (int pair = 0; pair < 2; pair++)
      eye_at(samples, bits, thresholds_mv[2 * pair], thresholds_mv[2 * pair + 1], offsets_ps, centre, ui_ps,
             heights_mv[pair], widths_ui[pair]);
  endfunction

endmodule
