// Mismatch testbench: rx_logic calibrates four slicers whose thresholds follow trim tables from transistor runs.
module tb_mismatch;
  import rx_bench_pkg::*;

  localparam int Slicers = 4;                  // eh, el, oh, ol
  localparam int MaxPoints = 128;

  // CLOCKS AND RESET
  logic clk_demux;
  logic clk_word;
  logic rst_n;

  initial begin
    clk_demux = 1'b0;
    clk_word = 1'b0;
    forever begin
      #500ps;
      clk_demux = 1'b1;
      clk_word = ~clk_word;
      #500ps;
      clk_demux = 1'b0;
    end
  end

  // APB3
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [11:0] paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  task automatic apb_access(input logic write, input logic [11:0] address, input logic [31:0] value,
                            output logic [31:0] read_value);
    @(negedge clk_word);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = write;
    paddr = address;
    pwdata = value;
    @(negedge clk_word);
    penable = 1'b1;
    #250ps;
    if (!pready) $fatal(1, "APB access to 0x%03h saw pready low", address);
    if (pslverr) $fatal(1, "APB access to 0x%03h returned PSLVERR", address);
    read_value = prdata;
    @(negedge clk_word);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // DEVICE
  logic [31:0] word;
  logic        lock;
  logic        done;
  logic        fail;
  logic [2:0]  boost;
  logic        cal;
  logic [1:0]  force_e;
  logic [1:0]  force_o;
  logic [6:0]  trim_pins[Slicers];
  logic [7:0]  thr_pins[Slicers];
  logic [15:0] data;

  rx_logic dut (
    .clk_demux_i (clk_demux),
    .clk_word_i  (clk_word),
    .rst_ni      (rst_n),
    .psel_i      (psel),
    .penable_i   (penable),
    .pwrite_i    (pwrite),
    .paddr_i     (paddr),
    .pwdata_i    (pwdata),
    .prdata_o    (prdata),
    .pready_o    (pready),
    .pslverr_o   (pslverr),
    .data_i      (data),
    .word_o      (word),
    .lock_o      (lock),
    .done_o      (done),
    .fail_o      (fail),
    .boost_o     (boost),
    .cal_o       (cal),
    .force_e_o   (force_e),
    .force_o_o   (force_o),
    .trim_eh_o   (trim_pins[0]),
    .trim_el_o   (trim_pins[1]),
    .trim_oh_o   (trim_pins[2]),
    .trim_ol_o   (trim_pins[3]),
    .thr_eh_o    (thr_pins[0]),
    .thr_el_o    (thr_pins[1]),
    .thr_oh_o    (thr_pins[2]),
    .thr_ol_o    (thr_pins[3])
  );

  logic unused;
  assign unused = ^{word, lock, done, fail, boost, cal, thr_pins[0], thr_pins[1], thr_pins[2], thr_pins[3]};

  // SLICERS
  // Each slicer's threshold follows its table in trim code, relative to the front end's output with cal high,
  // and the input is the noise alone. Every code that a slicer decides at while cal is high is recorded, so
  // that the bench can measure the codes its table only interpolates.
  int              points[Slicers];
  int              table_code[Slicers][MaxPoints];
  real             table_mv[Slicers][MaxPoints];
  bit              visited[Slicers][127];      // trim -63 to 63
  real             noise_mv;
  longint unsigned noise_state;

  function automatic int trim_code(logic [6:0] pins);
    return pins[6] ? -int'(pins[5:0]) : int'(pins[5:0]);
  endfunction

  function automatic real threshold_mv(int slicer, logic [6:0] pins);
    int code = trim_code(pins);
    if (code < table_code[slicer][0] || code > table_code[slicer][points[slicer] - 1])
      $fatal(1, "slicer %0d: trim code %0d lies outside its table", slicer, code);
    for (int i = 1; i < points[slicer]; i++)
      if (code <= table_code[slicer][i])
        return table_mv[slicer][i - 1] + (table_mv[slicer][i] - table_mv[slicer][i - 1])
               * real'(code - table_code[slicer][i - 1]) / real'(table_code[slicer][i] - table_code[slicer][i - 1]);
    return table_mv[slicer][points[slicer] - 1];
  endfunction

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

  // Sixteen decisions a clk_demux cycle, even positions from the even phase, with the codes the slice holds
  function automatic logic [15:0] decide(logic [1:0] force_even, logic [1:0] force_odd, bit last);
    logic [15:0] decisions;
    for (int i = 0; i < 16; i++) begin
      logic [1:0] force_pins;
      bit         pick_high;
      int         slicer;
      force_pins = i % 2 == 0 ? force_even : force_odd;
      pick_high = force_pins[1] || (!force_pins[0] && last);  // 11 acts as H
      slicer = (i % 2 == 0 ? 0 : 2) + (pick_high ? 0 : 1);
      if (cal) visited[slicer][trim_code(trim_pins[slicer]) + 63] = 1'b1;
      decisions[i] = noise_mv * gaussian() > threshold_mv(slicer, trim_pins[slicer]);
      last = decisions[i];
    end
    return decisions;
  endfunction

  always @(posedge clk_demux) data <= decide(force_e, force_o, data[15]);

  // TABLES
  // One line a seed and slicer: seed, slicer index, point count, then code and mV of each point
  function automatic bit read_seed(int file, output int seed);
    for (int slicer = 0; slicer < Slicers; slicer++) begin
      int line_seed;
      int index;
      int count;
      int found = $fscanf(file, "%d %d %d", line_seed, index, count);
      if (found <= 0 && slicer == 0) return 1'b0;
      if (found != 3) $fatal(1, "a table line does not start with seed, slicer and point count");
      if (slicer == 0) seed = line_seed;
      if (line_seed != seed || index != slicer)
        $fatal(1, "table line for seed %0d slicer %0d, expected seed %0d slicer %0d", line_seed, index, seed, slicer);
      if (count < 2 || count > MaxPoints) $fatal(1, "seed %0d slicer %0d: %0d points", seed, slicer, count);
      points[slicer] = count;
      for (int i = 0; i < count; i++) begin
        if ($fscanf(file, "%d %f", table_code[slicer][i], table_mv[slicer][i]) != 2)
          $fatal(1, "seed %0d slicer %0d: point %0d is not a code and a level", seed, slicer, i);
        if (i > 0 && table_code[slicer][i] <= table_code[slicer][i - 1])
          $fatal(1, "seed %0d slicer %0d: codes do not rise at point %0d", seed, slicer, i);
      end
      if (table_code[slicer][0] > -63 || table_code[slicer][count - 1] < 63)
        $fatal(1, "seed %0d slicer %0d: the table does not span trim -63 to 63", seed, slicer);
    end
    return 1'b1;
  endfunction

  // CALIBRATION
  task automatic calibrate(int seed, int result_file);
    logic [31:0] status;
    logic [31:0] trim_value;
    int          word_clocks;

    @(negedge clk_word);
    rst_n = 1'b0;
    foreach (visited[slicer, code]) visited[slicer][code] = 1'b0;
    noise_state = longint'(seed);
    word_clocks = 0;
    repeat (4) @(negedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_word);
    apb_access(1'b1, AddrCtrl, 32'h1, status);

    // offset calibration ends in PRBS lock or in a failure
    do begin
      @(posedge clk_word);
      word_clocks++;
    end while (int'(dut.state) inside {StateIdle, StateCalLowEnd, StateCalHighEnd, StateCalTrack}
               && word_clocks < WordClockLimit);
    if (word_clocks >= WordClockLimit)
      $fatal(1, "seed %0d: calibration still running after %0d word clocks", seed, WordClockLimit);

    apb_access(1'b0, AddrStatus, '0, status);
    apb_access(1'b0, AddrTrim, '0, trim_value);
    $fdisplay(result_file, "seed %0d status %08h trim %0d %0d %0d %0d", seed, status, field(trim_value, 0, 7),
              field(trim_value, 8, 7), field(trim_value, 16, 7), field(trim_value, 24, 7));
    for (int slicer = 0; slicer < Slicers; slicer++) begin
      string codes = "";
      for (int code = 0; code < 127; code++)
        if (visited[slicer][code]) codes = {codes, $sformatf(" %0d", code - 63)};
      $fdisplay(result_file, "visit %0d %0d%s", seed, slicer, codes);
    end
  endtask

  // MAIN
  initial begin
    string tables_path;
    string result_path;
    int    tables_file;
    int    result_file;
    int    seed;
    int    seeds;

    seeds = 0;
    rst_n = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    if (!$value$plusargs("tables=%s", tables_path)) $fatal(1, "+tables=FILE is missing");
    if (!$value$plusargs("result=%s", result_path)) $fatal(1, "+result=FILE is missing");
    if (!$value$plusargs("noise_mv=%f", noise_mv)) $fatal(1, "+noise_mv=X is missing");
    tables_file = $fopen(tables_path, "r");
    if (tables_file == 0) $fatal(1, "cannot open the tables file '%s'", tables_path);
    result_file = $fopen(result_path, "w");
    if (result_file == 0) $fatal(1, "cannot write the result file '%s'", result_path);

    while (read_seed(tables_file, seed)) begin
      calibrate(seed, result_file);
      seeds++;
    end
    if (seeds == 0) $fatal(1, "the tables file holds no seed");
    $fclose(tables_file);
    $fclose(result_file);
    $finish;
  end

endmodule
