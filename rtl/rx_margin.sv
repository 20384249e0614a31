// Margin scan of the four thresholds around the trained codes.
module rx_margin #(
  parameter int unsigned PipeWords = 4  // words from a code register to the checker's output
) (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            start_i,
  input  logic [7:0]      step_i,
  input  logic [15:0]     words_i,
  input  logic [7:0]      settle_words_i,
  input  logic [3:0][7:0] thr_i,
  input  logic [5:0]      err_bits_i,
  input  logic            lock_i,
  input  logic [5:0]      table_index_i,
  output logic [15:0]     table_data_o,
  output logic            busy_o,
  output logic            done_o,
  output logic            count_clear_o,  // clears the error count and keeps lock
  output logic [3:0][7:0] thr_o
);

  localparam int unsigned Points    = 33;
  localparam logic [5:0]  LastPoint = 6'(Points - 1);
  localparam logic [8:0]  Pipe      = 9'(PipeWords);
  localparam logic [15:0] Unlocked  = 16'hffff;  // table entry of a point measured without lock

  logic            busy_q;
  logic            done_q;
  logic            measure_q;
  logic            returning_q;              // trained codes back, settling before the end
  logic            locked_q;                 // lock of the word that err_bits_i counts
  logic            unlocked_q;               // lock missing in this point's measurement
  logic [5:0]      point_q;                  // k + 16
  logic [12:0]     offset_q;                 // k * STEP, signed
  logic [7:0]      step_q;
  logic [15:0]     words_q;
  logic [8:0]      settle_len_q;
  logic [15:0]     count_q;
  logic [15:0]     errors_q;
  logic [3:0][7:0] base_q;                  // codes at the start of the scan
  logic [15:0]     table_q [Points];         // no reset, read through written_q
  logic [Points-1:0] written_q;

  logic [16:0]     error_sum;
  logic [15:0]     errors_next;
  logic            settle_end;
  logic            point_end;

  assign error_sum   = {1'b0, errors_q} + {11'b0, err_bits_i};
  assign errors_next = error_sum[16] ? 16'hffff : error_sum[15:0];
  assign settle_end  = !measure_q && (count_q + 16'd1 >= {7'b0, settle_len_q});
  assign point_end   = measure_q && ({1'b0, count_q} + 17'd1 >= {1'b0, words_q});

  // The checker counts no errors without lock, so such a point is marked.
  logic lock_missing;
  assign lock_missing = !lock_i || !locked_q;

  // SCAN
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      busy_q       <= 1'b0;
      done_q       <= 1'b0;
      measure_q    <= 1'b0;
      returning_q  <= 1'b0;
      unlocked_q   <= 1'b0;
      point_q      <= '0;
      offset_q     <= '0;
      step_q       <= '0;
      words_q      <= '0;
      settle_len_q <= '0;
      count_q      <= '0;
      errors_q     <= '0;
      base_q       <= '0;
      written_q    <= '0;
    end else if (!busy_q) begin
      if (start_i) begin
        busy_q       <= 1'b1;
        done_q       <= 1'b0;
        measure_q    <= 1'b0;
        returning_q  <= 1'b0;
        unlocked_q   <= 1'b0;
        point_q      <= '0;
        offset_q     <= -{1'b0, step_i, 4'b0};
        step_q       <= step_i;
        words_q      <= (words_i == '0) ? 16'd1 : words_i;
        settle_len_q <= {1'b0, settle_words_i} + Pipe;
        count_q      <= '0;
        errors_q     <= '0;
        base_q       <= thr_i;
        written_q    <= '0;
      end
    end else if (settle_end && returning_q) begin
      busy_q      <= 1'b0;
      done_q      <= 1'b1;
      returning_q <= 1'b0;
    end else if (settle_end) begin
      measure_q  <= 1'b1;
      count_q    <= '0;
      unlocked_q <= 1'b0;
    end else if (point_end) begin
      written_q[point_q] <= 1'b1;
      measure_q          <= 1'b0;
      count_q            <= '0;
      errors_q           <= '0;
      if (point_q == LastPoint) begin
        // the trained codes return and settle before the count is cleared
        returning_q <= 1'b1;
        offset_q    <= '0;
      end else begin
        point_q  <= point_q + 6'd1;
        offset_q <= offset_q + {5'b0, step_q};
      end
    end else begin
      count_q <= count_q + 16'd1;
      if (measure_q) begin
        errors_q   <= errors_next;
        unlocked_q <= unlocked_q || lock_missing;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      locked_q <= 1'b0;
    end else begin
      locked_q <= lock_i;
    end
  end

  // TABLE
  // The entries carry no reset, which saves a reset pin and its tie cell on
  // each of the 528 flip-flops; a point reads 0 until the scan has written it.
  always_ff @(posedge clk_i) begin
    if (busy_q && point_end) begin
      table_q[point_q] <= (unlocked_q || lock_missing) ? Unlocked : errors_next;
    end
  end

  // OFFSET CODES
  always_comb begin
    for (int j = 0; j < 4; j++) begin
      logic signed [7:0]  base;
      logic signed [13:0] code;
      base = base_q[j];
      code = 14'(base) + 14'($signed(offset_q));
      if (code > 14'sd127) begin
        thr_o[j] = 8'sd127;
      end else if (code < -14'sd127) begin
        thr_o[j] = -8'sd127;
      end else begin
        thr_o[j] = 8'(code);
      end
    end
  end

  // TABLE READ
  assign table_data_o  = (table_index_i <= LastPoint && written_q[table_index_i]) ? table_q[table_index_i] : '0;
  assign busy_o        = busy_q;
  assign done_o        = done_q;
  assign count_clear_o = busy_q && returning_q && settle_end;

endmodule
