// Two demux words at 1 GHz make one 32-bit word at 500 MHz.
module rx_gearbox (
  input  logic        clk_demux_i,
  input  logic        rst_demux_ni,
  input  logic        clk_word_i,
  input  logic        rst_word_ni,
  input  logic [15:0] data_i,
  output logic [31:0] word_o
);

  logic [15:0] data_q;
  logic [15:0] prev_q;

  // DEMUX CLOCK
  always_ff @(posedge clk_demux_i or negedge rst_demux_ni) begin
    if (!rst_demux_ni) begin
      data_q <= '0;
      prev_q <= '0;
    end else begin
      data_q <= data_i;
      prev_q <= data_q;
    end
  end

  // WORD CLOCK
  // Both clocks come from one divider with aligned rising edges, so data_q and
  // prev_q are sampled a full demux period after they change.
  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      word_o <= '0;
    end else begin
      word_o <= {data_q, prev_q};
    end
  end

endmodule
