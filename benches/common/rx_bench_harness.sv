// Testbench harness: clocks, APB3 master and transmitter around rx_logic and the real-number slice.
module rx_bench_harness;
  import rx_bench_pkg::*;

  // CLOCKS AND RESET
  // clk_word toggles on every rising edge of clk_demux, so their rising edges line up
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

  // Entered and left by separate tasks to let a bench change the model and the transmitter while reset is held
  task automatic hold_reset();
    @(negedge clk_word);
    rst_n = 1'b0;
  endtask

  task automatic release_reset();
    repeat (4) @(negedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_word);
  endtask

  // APB3
  logic        psel;
  logic        penable;
  logic        pwrite;
  logic [11:0] paddr;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;

  // Inputs change on falling edges, away from the rising edges where rx_logic samples them
  task automatic apb_access(input logic write, input logic [11:0] address, input logic [31:0] value,
                            output logic [31:0] read_value, output logic error);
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
    read_value = prdata;
    error = pslverr;
    @(negedge clk_word);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  // TRANSMITTER
  // sixteen bits a clk_demux cycle, bit 0 first
  pattern_e    pattern;
  bit          send_during_cal;
  int          flip_edge;                      // clk_demux edge whose bit 5 is sent inverted, -1 for none
  int          tx_edge;
  logic [30:0] tx_state;
  logic [15:0] tx_bits;

  function automatic logic [46:0] pattern_step(pattern_e kind, logic [30:0] state);
    logic [15:0] bits;
    for (int i = 0; i < 16; i++) begin
      case (kind)
        PatternPrbs7: begin
          bits[i] = state[6] ^ state[5];
          state = {24'd0, state[5:0], bits[i]};
        end
        PatternPrbs31: begin
          bits[i] = state[30] ^ state[27];
          state = {state[29:0], bits[i]};
        end
        default: begin
          bits[i] = state[1];
          state = {29'd0, state[1:0] + 2'd1};
        end
      endcase
    end
    return {state, bits};
  endfunction

  always_ff @(posedge clk_demux or negedge rst_n) begin
    if (!rst_n) begin
      tx_state <= pattern == PatternPrbs7 ? 31'h7F : (pattern == PatternPrbs31 ? '1 : '0);
      tx_bits <= '0;
      tx_edge <= 0;
    end else begin
      {tx_state, tx_bits} <= pattern_step(pattern, tx_state) ^ {31'd0, tx_edge == flip_edge ? 16'h0020 : 16'h0};
      tx_edge <= tx_edge + 1;
    end
  end

  // Idle bus and reset held from time 0. tau_ps is not set here, because the benches write it at time 0.
  initial begin
    rst_n = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = '0;
    pwdata = '0;
    pattern = PatternPrbs7;
    send_during_cal = 1'b0;
    flip_edge = -1;
  end

  // DEVICES
  real         tau_ps;
  logic [31:0] word;
  logic        lock;
  logic        done;
  logic        fail;
  logic [2:0]  boost;
  logic        cal;
  logic [1:0]  force_e;
  logic [1:0]  force_o;
  logic [6:0]  trim_eh, trim_el, trim_oh, trim_ol;
  logic [7:0]  thr_eh, thr_el, thr_oh, thr_ol;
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
    .trim_eh_o   (trim_eh),
    .trim_el_o   (trim_el),
    .trim_oh_o   (trim_oh),
    .trim_ol_o   (trim_ol),
    .thr_eh_o    (thr_eh),
    .thr_el_o    (thr_el),
    .thr_oh_o    (thr_oh),
    .thr_ol_o    (thr_ol)
  );

  rx_slice_model slice (
    .clk_demux_i (clk_demux),
    .tx_bits_i   (tx_bits),
    .tx_idle_i   (cal && !send_during_cal),
    .tau_ps_i    (tau_ps),
    .boost_i     (boost),
    .cal_i       (cal),
    .force_e_i   (force_e),
    .force_o_i   (force_o),
    .trim_eh_i   (trim_eh),
    .trim_el_i   (trim_el),
    .trim_oh_i   (trim_oh),
    .trim_ol_i   (trim_ol),
    .thr_eh_i    (thr_eh),
    .thr_el_i    (thr_el),
    .thr_oh_i    (thr_oh),
    .thr_ol_i    (thr_ol),
    .data_o      (data)
  );

  // The received word is checked inside rx_logic, so the benches only read its registers
  logic unused_word;
  assign unused_word = ^{word, lock};

  // SETTLING MONITOR
  // Each slice word is followed, by its index in the model, through the gearbox's demux and word
  // registers, the checker's register and the sequencer's word values. Where the sequencer sums a
  // word, the model checks its decisions against the DACs' settling. The data travels beside the
  // index, and a mismatch with the checker's register means that the copy of the pipeline is wrong.
  int          demux_index_q;
  int          demux_prev_index_q;
  int          gearbox_index[2];               // low half first, as in the word
  int          checker_index[2];
  int          summed_index[2];
  logic [15:0] demux_data_q;
  logic [15:0] demux_prev_data_q;
  logic [31:0] gearbox_data;
  logic [31:0] checker_data;

  always @(posedge clk_demux) begin
    demux_index_q <= slice.data_word;
    demux_prev_index_q <= demux_index_q;
    demux_data_q <= data;
    demux_prev_data_q <= demux_data_q;
  end

  always @(posedge clk_word) begin
    gearbox_index <= '{demux_prev_index_q, demux_index_q};
    checker_index <= gearbox_index;
    summed_index <= checker_index;
    gearbox_data <= {demux_data_q, demux_prev_data_q};
    checker_data <= gearbox_data;
    if (dut.u_sequencer.running_o) begin
      if (checker_data != dut.prbs_word)
        $fatal(1, "the settling monitor's word 0x%08h differs from the checker's 0x%08h", checker_data, dut.prbs_word);
      if (dut.u_sequencer.phase_q == 3'd1) foreach (summed_index[i]) slice.check_counted(summed_index[i]);
    end
  end

endmodule
