// Top of the receiver logic, between the APB3 bus and the slice.
module rx_logic (
  input  logic        clk_demux_i,
  input  logic        clk_word_i,
  input  logic        rst_ni,

  // APB3
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [11:0] paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  // DATA
  input  logic [15:0] data_i,
  output logic [31:0] word_o,

  // STATUS
  output logic        lock_o,
  output logic        done_o,
  output logic        fail_o,

  // SLICE
  output logic [2:0]  boost_o,
  output logic        cal_o,
  output logic [1:0]  force_e_o,
  output logic [1:0]  force_o_o,
  output logic [6:0]  trim_eh_o,
  output logic [6:0]  trim_el_o,
  output logic [6:0]  trim_oh_o,
  output logic [6:0]  trim_ol_o,
  output logic [7:0]  thr_eh_o,
  output logic [7:0]  thr_el_o,
  output logic [7:0]  thr_oh_o,
  output logic [7:0]  thr_ol_o
);

  // A new code reaches the checker's output after the slice register, the
  // gearbox's demux and word registers and the checker's own register. The
  // sequencer and the margin scan add these words to SETTLE_WORDS, which then
  // covers the slice alone, and the sequencer one more for its registered
  // word values.
  localparam int unsigned PipeWords = 4;

  function automatic logic [6:0] trim_to_pin(input logic [6:0] code);
    return {code[6], code[6] ? ~code[5:0] + 6'd1 : code[5:0]};
  endfunction

  function automatic logic [7:0] thr_to_pin(input logic [7:0] code);
    return {code[7], code[7] ? ~code[6:0] + 7'd1 : code[6:0]};
  endfunction

  // RESET SYNCHRONISERS
  logic [1:0] rst_demux_q;
  logic [1:0] rst_word_q;
  logic       rst_demux_n;
  logic       rst_word_n;

  always_ff @(posedge clk_demux_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_demux_q <= '0;
    end else begin
      rst_demux_q <= {rst_demux_q[0], 1'b1};
    end
  end

  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rst_word_q <= '0;
    end else begin
      rst_word_q <= {rst_word_q[0], 1'b1};
    end
  end

  assign rst_demux_n = rst_demux_q[1];
  assign rst_word_n  = rst_word_q[1];

  // GEARBOX
  rx_gearbox u_gearbox (
    .clk_demux_i  (clk_demux_i),
    .rst_demux_ni (rst_demux_n),
    .clk_word_i   (clk_word_i),
    .rst_word_ni  (rst_word_n),
    .data_i       (data_i),
    .word_o       (word_o)
  );

  // REGISTERS
  logic            start;
  logic            prbs_sel;
  logic            margin_start;
  logic            prbs_clear_write;
  logic            prbs_sel_changed;
  logic            prbs_clear_q;
  logic [2:0]      boost;
  logic [15:0]     cal_timeout;
  logic [15:0]     lock_timeout;
  logic [15:0]     train_timeout;
  logic [7:0]      cal_words;
  logic [7:0]      train_words;
  logic [7:0]      settle_words;
  logic [7:0]      lock_words_window;
  logic [3:0]      cal_reversals;
  logic [3:0]      train_reversals;
  logic [7:0]      h1_reset;
  logic [7:0]      h1_step;
  logic [7:0]      dlev_reset;
  logic [7:0]      margin_step;
  logic [15:0]     margin_words;
  logic            trim_we;
  logic [3:0][6:0] trim_wd;
  logic            thr_e_we;
  logic            thr_o_we;
  logic [1:0][7:0] thr_wd;
  logic [5:0]      table_index;
  logic [15:0]     table_data;

  // checker, sequencer and margin scan
  logic [31:0]     prbs_word;
  logic [31:0]     expected;
  logic            expected_prev;
  logic [5:0]      err_bits;
  logic [15:0]     err_count;
  logic            lock;
  logic [31:0]     gen_word;
  logic [7:0]      lock_words_sampled;
  logic            sequencer_clear;
  logic            sequencer_count_clear;
  logic            margin_count_clear;
  logic            running;
  logic            busy;
  logic [2:0]      state;
  logic            done;
  logic            fail;
  logic [2:0]      cause;
  logic [1:0]      slicer;
  logic [15:0]     cycles;
  logic [3:0][7:0] level;
  logic            cal;
  logic [1:0]      force_e;
  logic [1:0]      force_o;
  logic [3:0][6:0] trim;
  logic [3:0][7:0] thr;
  logic            margin_busy;
  logic            margin_done;
  logic [3:0][7:0] margin_thr;

  rx_regs u_regs (
    .clk_i              (clk_word_i),
    .rst_ni             (rst_word_n),
    .psel_i             (psel_i),
    .penable_i          (penable_i),
    .pwrite_i           (pwrite_i),
    .paddr_i            (paddr_i),
    .pwdata_i           (pwdata_i),
    .prdata_o           (prdata_o),
    .pready_o           (pready_o),
    .pslverr_o          (pslverr_o),
    .start_o            (start),
    .prbs_sel_o         (prbs_sel),
    .margin_start_o     (margin_start),
    .prbs_clear_o       (prbs_clear_write),
    .prbs_sel_changed_o (prbs_sel_changed),
    .boost_o            (boost),
    .cal_timeout_o      (cal_timeout),
    .lock_timeout_o     (lock_timeout),
    .train_timeout_o    (train_timeout),
    .cal_words_o        (cal_words),
    .train_words_o      (train_words),
    .settle_words_o     (settle_words),
    .lock_words_o       (lock_words_window),
    .cal_reversals_o    (cal_reversals),
    .train_reversals_o  (train_reversals),
    .h1_reset_o         (h1_reset),
    .h1_step_o          (h1_step),
    .dlev_reset_o       (dlev_reset),
    .margin_step_o      (margin_step),
    .margin_words_o     (margin_words),
    .trim_we_o          (trim_we),
    .trim_wd_o          (trim_wd),
    .thr_e_we_o         (thr_e_we),
    .thr_o_we_o         (thr_o_we),
    .thr_wd_o           (thr_wd),
    .busy_i             (busy),
    .state_i            (state),
    .done_i             (done),
    .fail_i             (fail),
    .cause_i            (cause),
    .slicer_i           (slicer),
    .lock_i             (lock),
    .margin_busy_i      (margin_busy),
    .margin_done_i      (margin_done),
    .trim_i             (trim),
    .thr_i              (thr),
    .level_i            (level),
    .cycles_i           (cycles),
    .prbs_errors_i      (err_count),
    .table_index_o      (table_index),
    .table_data_i       (table_data)
  );

  // PRBS CHECKER
  // PRBS_CLEAR and a new PRBS_SEL are registered to keep the APB decode out of
  // the error count's path. A clear written with START or MARGIN_START arrives
  // when the sequence or scan already runs, so it is dropped there.
  always_ff @(posedge clk_word_i or negedge rst_word_n) begin
    if (!rst_word_n) begin
      prbs_clear_q <= 1'b0;
    end else begin
      prbs_clear_q <= prbs_clear_write || prbs_sel_changed;
    end
  end

  rx_prbs u_prbs (
    .clk_i           (clk_word_i),
    .rst_ni          (rst_word_n),
    .sel_i           (prbs_sel),
    .clear_i         ((prbs_clear_q && !busy) || sequencer_clear),
    .count_clear_i   (sequencer_count_clear || margin_count_clear),
    .lock_words_i    (lock_words_sampled),
    .word_i          (word_o),
    .word_q_o        (prbs_word),
    .expected_o      (expected),
    .expected_prev_o (expected_prev),
    .err_bits_o      (err_bits),
    .err_count_o     (err_count),
    .lock_o          (lock),
    .gen_o           (gen_word)
  );

  // The generator serves loopback and has no pin on this top.
  logic unused_gen_word;
  assign unused_gen_word = ^gen_word;

  // SEQUENCER
  rx_sequencer #(
    .PipeWords (PipeWords)
  ) u_sequencer (
    .clk_i             (clk_word_i),
    .rst_ni            (rst_word_n),
    .start_i           (start),
    .margin_busy_i     (margin_busy),
    .cal_timeout_i     (cal_timeout),
    .lock_timeout_i    (lock_timeout),
    .train_timeout_i   (train_timeout),
    .cal_words_i       (cal_words),
    .train_words_i     (train_words),
    .settle_words_i    (settle_words),
    .lock_words_i      (lock_words_window),
    .cal_reversals_i   (cal_reversals),
    .train_reversals_i (train_reversals),
    .h1_reset_i        (h1_reset),
    .h1_step_i         (h1_step),
    .dlev_reset_i      (dlev_reset),
    .lock_words_o      (lock_words_sampled),
    .trim_we_i         (trim_we),
    .trim_wd_i         (trim_wd),
    .thr_e_we_i        (thr_e_we),
    .thr_o_we_i        (thr_o_we),
    .thr_wd_i          (thr_wd),
    .word_i            (prbs_word),
    .expected_i        (expected),
    .expected_prev_i   (expected_prev),
    .lock_i            (lock),
    .prbs_clear_o      (sequencer_clear),
    .count_clear_o     (sequencer_count_clear),
    .running_o         (running),
    .state_o           (state),
    .done_o            (done),
    .fail_o            (fail),
    .cause_o           (cause),
    .slicer_o          (slicer),
    .cycles_o          (cycles),
    .level_o           (level),
    .cal_o             (cal),
    .force_e_o         (force_e),
    .force_o_o         (force_o),
    .trim_o            (trim),
    .thr_o             (thr)
  );

  // MARGIN SCAN
  rx_margin #(
    .PipeWords (PipeWords)
  ) u_margin (
    .clk_i          (clk_word_i),
    .rst_ni         (rst_word_n),
    .start_i        (margin_start && done && !start),
    .step_i         (margin_step),
    .words_i        (margin_words),
    .settle_words_i (settle_words),
    .thr_i          (thr),
    .err_bits_i     (err_bits),
    .lock_i         (lock),
    .table_index_i  (table_index),
    .table_data_o   (table_data),
    .busy_o         (margin_busy),
    .done_o         (margin_done),
    .count_clear_o  (margin_count_clear),
    .thr_o          (margin_thr)
  );

  assign busy = running || margin_busy;

  // SLICE OUTPUTS
  always_ff @(posedge clk_word_i or negedge rst_word_n) begin
    if (!rst_word_n) begin
      boost_o   <= 3'd4;
      cal_o     <= 1'b0;
      force_e_o <= 2'b00;
      force_o_o <= 2'b00;
      trim_eh_o <= '0;
      trim_el_o <= '0;
      trim_oh_o <= '0;
      trim_ol_o <= '0;
      thr_eh_o  <= '0;
      thr_el_o  <= '0;
      thr_oh_o  <= '0;
      thr_ol_o  <= '0;
    end else begin
      boost_o   <= boost;
      cal_o     <= cal;
      force_e_o <= force_e;
      force_o_o <= force_o;
      trim_eh_o <= trim_to_pin(trim[0]);
      trim_el_o <= trim_to_pin(trim[1]);
      trim_oh_o <= trim_to_pin(trim[2]);
      trim_ol_o <= trim_to_pin(trim[3]);
      thr_eh_o  <= thr_to_pin(margin_busy ? margin_thr[0] : thr[0]);
      thr_el_o  <= thr_to_pin(margin_busy ? margin_thr[1] : thr[1]);
      thr_oh_o  <= thr_to_pin(margin_busy ? margin_thr[2] : thr[2]);
      thr_ol_o  <= thr_to_pin(margin_busy ? margin_thr[3] : thr[3]);
    end
  end

  assign lock_o = lock;
  assign done_o = done;
  assign fail_o = fail;

endmodule
