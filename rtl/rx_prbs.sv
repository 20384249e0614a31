// PRBS7 and PRBS31 checker and generator on 32-bit words, bit 0 first.
module rx_prbs (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        sel_i,            // 0 PRBS7, 1 PRBS31
  input  logic        clear_i,
  input  logic        count_clear_i,    // clears the error count and keeps lock
  input  logic [7:0]  lock_words_i,
  input  logic [31:0] word_i,
  output logic [31:0] word_q_o,
  output logic [31:0] expected_o,
  output logic        expected_prev_o,
  output logic [5:0]  err_bits_o,
  output logic [15:0] err_count_o,
  output logic        lock_o,
  output logic [31:0] gen_o
);

  // The history holds the last 31 bits, the newest in bit 30. With stream =
  // {word, history}, bit n of the word sits at stream[n + 31].
  function automatic logic [31:0] prbs_word(input logic [30:0] history,
                                            input logic [31:0] received,
                                            input logic        use_received,
                                            input logic        prbs31);
    logic [62:0] stream;
    logic [31:0] bits;
    stream = {32'b0, history};
    for (int n = 0; n < 32; n++) begin
      bits[n] = prbs31 ? (stream[n] ^ stream[n + 3]) : (stream[n + 24] ^ stream[n + 25]);
      stream[n + 31] = use_received ? received[n] : bits[n];
    end
    return bits;
  endfunction

  function automatic logic [5:0] popcount(input logic [31:0] bits);
    logic [5:0] count;
    count = '0;
    for (int n = 0; n < 32; n++) begin
      count = count + {5'b0, bits[n]};
    end
    return count;
  endfunction

  logic [30:0] history_q;
  logic [30:0] reference_q;
  logic [30:0] gen_history_q;
  logic [7:0]  clean_count_q;
  logic [15:0] err_count_q;
  logic        lock_q;

  logic [31:0] predicted;
  logic [31:0] reference;
  logic [31:0] expected;
  logic        locked;
  logic        clean;
  logic [5:0]  err_bits;
  logic [16:0] err_sum;
  logic [31:0] gen_word;

  // CHECK
  assign predicted = prbs_word(history_q, word_i, 1'b1, sel_i);
  assign reference = prbs_word(reference_q, '0, 1'b0, sel_i);
  assign locked    = lock_q && !clear_i;
  assign expected  = locked ? reference : predicted;
  assign clean     = (word_i == predicted) && (word_i != '0) && (word_i != '1);
  assign err_bits  = locked ? popcount(word_i ^ expected) : '0;
  // The count adds the registered error bits, a word late, to keep the
  // reference's shift and the popcount out of its path.
  assign err_sum   = {1'b0, err_count_q} + {11'b0, err_bits_o};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q     <= '0;
      reference_q   <= '0;
      clean_count_q <= '0;
      err_count_q   <= '0;
      lock_q        <= 1'b0;
    end else begin
      history_q <= word_i[31:1];

      if (clear_i) begin
        clean_count_q <= '0;
        err_count_q   <= '0;
        lock_q        <= 1'b0;
      end else if (lock_q) begin
        // The reference runs free after lock, so the expected bits stay known
        // while training corrupts the data.
        reference_q <= reference[31:1];
        if (count_clear_i) begin
          err_count_q <= '0;
        end else begin
          err_count_q <= err_sum[16] ? 16'hffff : err_sum[15:0];
        end
      end else if (!clean) begin
        clean_count_q <= '0;
      end else if ({1'b0, clean_count_q} + 9'd1 >= {1'b0, lock_words_i}) begin
        lock_q      <= 1'b1;
        reference_q <= word_i[31:1];
      end else begin
        clean_count_q <= clean_count_q + 8'd1;
      end
    end
  end

  // OUTPUTS
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q_o        <= '0;
      expected_o      <= '0;
      expected_prev_o <= 1'b0;
      err_bits_o      <= '0;
    end else begin
      word_q_o        <= word_i;
      expected_o      <= expected;
      expected_prev_o <= expected_o[31];
      err_bits_o      <= err_bits;
    end
  end

  assign err_count_o = err_count_q;
  assign lock_o      = lock_q;

  // GENERATOR
  assign gen_word = prbs_word(gen_history_q, '0, 1'b0, sel_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      gen_history_q <= '1;
      gen_o         <= '0;
    end else begin
      gen_history_q <= gen_word[31:1];
      gen_o         <= gen_word;
    end
  end

endmodule
