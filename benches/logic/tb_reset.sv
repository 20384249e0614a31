`timescale 1ps/1ps

module tb_reset;

  localparam int ResetWords   = 4;
  localparam int RunWords     = 8;
  localparam int OutputBits   = 137;
  localparam int LastRegister = 12'h044;
  localparam int TableFirst   = 12'h100;
  localparam int TableLast    = 12'h180;

  logic        clk_demux;
  logic        clk_word;
  logic        rst_n;
  logic        psel      = 1'b0;
  logic        penable   = 1'b0;
  logic        pwrite    = 1'b0;
  logic [11:0] paddr     = '0;
  logic [31:0] pwdata    = '0;
  logic [15:0] data      = 16'ha5c3;

  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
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

  // CLOCKS
  // 1 GHz and 500 MHz with rising edges aligned
  initial begin
    clk_demux = 1'b1;
    forever #500 clk_demux = ~clk_demux;
  end

  initial begin
    clk_word = 1'b0;
    forever #1000 clk_word = ~clk_word;
  end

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

  logic [OutputBits-1:0] outputs;
  assign outputs = {prdata, pready, pslverr, word, lock, done, fail, boost, cal, force_e, force_o,
                    trim_eh, trim_el, trim_oh, trim_ol, thr_eh, thr_el, thr_oh, thr_ol};

  // SEQUENCE
  // Reset is asserted after two word clocks, so that its falling edge is seen
  // by flops that start unknown. The outputs are looked at once before the next
  // clock edge, which needs the reset to act asynchronously, and once after the
  // release and a few word clocks. A bit unknown at either look counts once.
  // Then every mapped register and the whole margin table are read over APB,
  // and every unknown bit of PRDATA and PSLVERR counts.
  logic [OutputBits-1:0] unknown_bits;
  int                    unknown;
  int                    apb_unknown;

  function automatic logic [OutputBits-1:0] unknown_now(input logic [OutputBits-1:0] values);
    logic [OutputBits-1:0] flags;
    for (int i = 0; i < OutputBits; i++) begin
      flags[i] = (values[i] !== 1'b0) && (values[i] !== 1'b1);
    end
    return flags;
  endfunction

  // Unknown bits of PRDATA and PSLVERR in the access phase of one read
  task automatic apb_read_unknown(input logic [11:0] address, output int count);
    logic [32:0] response;
    @(negedge clk_word);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(negedge clk_word);
    penable = 1'b1;
    #250 response = {prdata, pslverr};
    count = 0;
    for (int i = 0; i < 33; i++) begin
      count += int'((response[i] !== 1'b0) && (response[i] !== 1'b1));
    end
    @(negedge clk_word);
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    rst_n = 1'b1;
    repeat (2) @(posedge clk_word);
    #250 rst_n = 1'b0;
    #250 unknown_bits = unknown_now(outputs);
    repeat (ResetWords) @(posedge clk_word);
    #250 rst_n = 1'b1;
    repeat (RunWords) @(posedge clk_word);
    #250 unknown_bits = unknown_bits | unknown_now(outputs);

    apb_unknown = 0;
    for (int address = 0; address <= LastRegister; address += 4) begin
      int count;
      apb_read_unknown(12'(address), count);
      apb_unknown += count;
    end
    for (int address = TableFirst; address <= TableLast; address += 4) begin
      int count;
      apb_read_unknown(12'(address), count);
      apb_unknown += count;
    end

    unknown = 0;
    for (int i = 0; i < OutputBits; i++) begin
      unknown += int'(unknown_bits[i]);
    end
    $display("output_unknown = %0d", unknown);
    $display("apb_unknown = %0d", apb_unknown);
    $display("reset_unknown = %0d", unknown + apb_unknown);
    $finish(0);
  end

endmodule
