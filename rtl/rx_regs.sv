// APB3 register block of the receiver logic.
module rx_regs (
  input  logic            clk_i,
  input  logic            rst_ni,

  // APB3
  input  logic            psel_i,
  input  logic            penable_i,
  input  logic            pwrite_i,
  input  logic [11:0]     paddr_i,
  input  logic [31:0]     pwdata_i,
  output logic [31:0]     prdata_o,
  output logic            pready_o,
  output logic            pslverr_o,

  // CONTROL
  output logic            start_o,
  output logic            prbs_sel_o,
  output logic            margin_start_o,
  output logic            prbs_clear_o,
  output logic            prbs_sel_changed_o,
  output logic [2:0]      boost_o,
  output logic [15:0]     cal_timeout_o,
  output logic [15:0]     lock_timeout_o,
  output logic [15:0]     train_timeout_o,
  output logic [7:0]      cal_words_o,
  output logic [7:0]      train_words_o,
  output logic [7:0]      settle_words_o,
  output logic [7:0]      lock_words_o,
  output logic [3:0]      cal_reversals_o,
  output logic [3:0]      train_reversals_o,
  output logic [7:0]      h1_reset_o,
  output logic [7:0]      h1_step_o,
  output logic [7:0]      dlev_reset_o,
  output logic [7:0]      margin_step_o,
  output logic [15:0]     margin_words_o,

  // CODE OVERRIDES
  output logic            trim_we_o,
  output logic [3:0][6:0] trim_wd_o,
  output logic            thr_e_we_o,
  output logic            thr_o_we_o,
  output logic [1:0][7:0] thr_wd_o,

  // STATUS
  input  logic            busy_i,          // sequence or margin scan running
  input  logic [2:0]      state_i,
  input  logic            done_i,
  input  logic            fail_i,
  input  logic [2:0]      cause_i,
  input  logic [1:0]      slicer_i,
  input  logic            lock_i,
  input  logic            margin_busy_i,
  input  logic            margin_done_i,
  input  logic [3:0][6:0] trim_i,
  input  logic [3:0][7:0] thr_i,
  input  logic [3:0][7:0] level_i,
  input  logic [15:0]     cycles_i,
  input  logic [15:0]     prbs_errors_i,
  output logic [5:0]      table_index_o,
  input  logic [15:0]     table_data_i
);

  localparam logic [11:0] AddrCtrl         = 12'h000;
  localparam logic [11:0] AddrStatus       = 12'h004;
  localparam logic [11:0] AddrBoost        = 12'h008;
  localparam logic [11:0] AddrCalTimeout   = 12'h00c;
  localparam logic [11:0] AddrLockTimeout  = 12'h010;
  localparam logic [11:0] AddrTrainTimeout = 12'h014;
  localparam logic [11:0] AddrWindow       = 12'h018;
  localparam logic [11:0] AddrReversals    = 12'h01c;
  localparam logic [11:0] AddrResetLevel   = 12'h020;
  localparam logic [11:0] AddrTrim         = 12'h024;
  localparam logic [11:0] AddrThrE         = 12'h028;
  localparam logic [11:0] AddrThrO         = 12'h02c;
  localparam logic [11:0] AddrLevelE       = 12'h030;
  localparam logic [11:0] AddrLevelO       = 12'h034;
  localparam logic [11:0] AddrCycles       = 12'h038;
  localparam logic [11:0] AddrPrbs         = 12'h03c;
  localparam logic [11:0] AddrMargin       = 12'h040;
  localparam logic [11:0] AddrPrbsSel      = 12'h044;
  localparam logic [3:0]  TablePage        = 4'h1;
  localparam logic [5:0]  TableLast        = 6'd32;

  // A written -64 or -128 has no sign-magnitude form, so it is stored one code higher.
  function automatic logic [6:0] trim_clamp(input logic [6:0] code);
    return (code == 7'b1000000) ? 7'b1000001 : code;
  endfunction

  function automatic logic [7:0] thr_clamp(input logic [7:0] code);
    return (code == 8'h80) ? 8'h81 : code;
  endfunction

  // REGISTERS
  logic        prbs_sel_q;
  logic [2:0]  boost_q;
  logic [15:0] cal_timeout_q;
  logic [15:0] lock_timeout_q;
  logic [15:0] train_timeout_q;
  logic [31:0] window_q;
  logic [7:0]  reversals_q;
  logic [23:0] reset_level_q;
  logic [7:0]  margin_step_q;
  logic [15:0] margin_words_q;

  // DECODE
  logic        access;
  logic        write;
  logic        mapped;
  logic        writable;
  logic [31:0] rdata;

  assign access = psel_i && penable_i;
  assign write  = access && pwrite_i && mapped && writable;

  // read words
  logic [31:0] status_word;
  logic [31:0] trim_word;
  logic [31:0] thr_e_word;
  logic [31:0] thr_o_word;
  logic [31:0] level_e_word;
  logic [31:0] level_o_word;
  logic        table_hit;

  assign status_word  = {13'b0, margin_done_i, margin_busy_i, lock_i, 2'b0, slicer_i, 1'b0, cause_i,
                         2'b0, fail_i, done_i, 1'b0, state_i};
  assign trim_word    = {1'b0, trim_i[3], 1'b0, trim_i[2], 1'b0, trim_i[1], 1'b0, trim_i[0]};
  assign thr_e_word   = {16'b0, thr_i[1], thr_i[0]};
  assign thr_o_word   = {16'b0, thr_i[3], thr_i[2]};
  assign level_e_word = {16'b0, level_i[1], level_i[0]};
  assign level_o_word = {16'b0, level_i[3], level_i[2]};
  assign table_hit    = (paddr_i[11:8] == TablePage) && (paddr_i[7:2] <= TableLast) &&
                        (paddr_i[1:0] == 2'b00);

  always_comb begin
    mapped   = 1'b1;
    writable = 1'b0;
    rdata    = '0;
    case (paddr_i)
      AddrCtrl: begin
        writable = 1'b1;
      end
      AddrStatus: begin
        rdata = status_word;
      end
      // The slice's codes, its boost and the checker's polynomial must not
      // change under a sequence or a scan.
      AddrBoost: begin
        writable = !busy_i;
        rdata    = {29'b0, boost_q};
      end
      AddrCalTimeout: begin
        writable = 1'b1;
        rdata    = {16'b0, cal_timeout_q};
      end
      AddrLockTimeout: begin
        writable = 1'b1;
        rdata    = {16'b0, lock_timeout_q};
      end
      AddrTrainTimeout: begin
        writable = 1'b1;
        rdata    = {16'b0, train_timeout_q};
      end
      AddrWindow: begin
        writable = 1'b1;
        rdata    = window_q;
      end
      AddrReversals: begin
        writable = 1'b1;
        rdata    = {24'b0, reversals_q};
      end
      AddrResetLevel: begin
        writable = 1'b1;
        rdata    = {8'b0, reset_level_q};
      end
      AddrTrim: begin
        writable = !busy_i;
        rdata    = trim_word;
      end
      AddrThrE: begin
        writable = !busy_i;
        rdata    = thr_e_word;
      end
      AddrThrO: begin
        writable = !busy_i;
        rdata    = thr_o_word;
      end
      AddrLevelE: begin
        rdata = level_e_word;
      end
      AddrLevelO: begin
        rdata = level_o_word;
      end
      AddrCycles: begin
        rdata = {16'b0, cycles_i};
      end
      AddrPrbs: begin
        rdata = {16'b0, prbs_errors_i};
      end
      AddrMargin: begin
        writable = 1'b1;
        rdata    = {8'b0, margin_words_q, margin_step_q};
      end
      AddrPrbsSel: begin
        writable = !busy_i;
        rdata    = {31'b0, prbs_sel_q};
      end
      default: begin
        if (table_hit) begin
          rdata = {16'b0, table_data_i};
        end else begin
          mapped = 1'b0;
        end
      end
    endcase
  end

  // APB RESPONSE
  assign pready_o      = 1'b1;
  assign pslverr_o     = access && (!mapped || (pwrite_i && !writable));
  assign prdata_o      = (access && !pwrite_i && mapped) ? rdata : '0;
  assign table_index_o = paddr_i[7:2];

  // WRITES
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prbs_sel_q      <= 1'b0;
      boost_q         <= 3'd4;
      cal_timeout_q   <= 16'd1024;
      lock_timeout_q  <= 16'd512;
      train_timeout_q <= 16'd6144;
      window_q        <= {8'd8, 8'd3, 8'd8, 8'd4};
      reversals_q     <= {4'd6, 4'd4};
      reset_level_q   <= {8'd16, 8'd96, 8'd0};
      margin_step_q   <= 8'd8;
      margin_words_q  <= 16'd64;
    end else if (write) begin
      case (paddr_i)
        AddrBoost:        boost_q         <= pwdata_i[2:0];
        AddrCalTimeout:   cal_timeout_q   <= pwdata_i[15:0];
        AddrLockTimeout:  lock_timeout_q  <= pwdata_i[15:0];
        AddrTrainTimeout: train_timeout_q <= pwdata_i[15:0];
        AddrWindow:       window_q        <= pwdata_i;
        AddrReversals:    reversals_q     <= pwdata_i[7:0];
        AddrResetLevel:   reset_level_q   <= pwdata_i[23:0];
        AddrMargin: begin
          margin_step_q  <= pwdata_i[7:0];
          margin_words_q <= pwdata_i[23:8];
        end
        AddrPrbsSel:      prbs_sel_q      <= pwdata_i[0];
        default: ;
      endcase
    end
  end

  // write-1 pulses, in the access phase
  // PRBS_CLEAR would drop the lock that training and the margin scan count on,
  // so it is ignored while either runs; rx_logic also holds back a clear
  // written together with START or MARGIN_START.
  assign start_o        = write && (paddr_i == AddrCtrl) && pwdata_i[0];
  assign margin_start_o = write && (paddr_i == AddrCtrl) && pwdata_i[2];
  assign prbs_clear_o   = write && (paddr_i == AddrCtrl) && pwdata_i[3] && !busy_i;

  // a new polynomial needs a new lock
  assign prbs_sel_changed_o = write && (paddr_i == AddrPrbsSel) && (pwdata_i[0] != prbs_sel_q);

  // code overrides, stored by the sequencer
  assign trim_we_o  = write && (paddr_i == AddrTrim);
  assign thr_e_we_o = write && (paddr_i == AddrThrE);
  assign thr_o_we_o = write && (paddr_i == AddrThrO);

  always_comb begin
    for (int j = 0; j < 4; j++) begin
      trim_wd_o[j] = trim_clamp(pwdata_i[8 * j +: 7]);
    end
    for (int j = 0; j < 2; j++) begin
      thr_wd_o[j] = thr_clamp(pwdata_i[8 * j +: 8]);
    end
  end

  // OUTPUTS
  assign prbs_sel_o        = prbs_sel_q;
  assign boost_o           = boost_q;
  assign cal_timeout_o     = cal_timeout_q;
  assign lock_timeout_o    = lock_timeout_q;
  assign train_timeout_o   = train_timeout_q;
  assign cal_words_o       = window_q[7:0];
  assign train_words_o     = window_q[15:8];
  assign settle_words_o    = window_q[23:16];
  assign lock_words_o      = window_q[31:24];
  assign cal_reversals_o   = reversals_q[3:0];
  assign train_reversals_o = reversals_q[7:4];
  assign h1_reset_o        = reset_level_q[7:0];
  assign dlev_reset_o      = reset_level_q[15:8];
  assign h1_step_o         = reset_level_q[23:16];
  assign margin_step_o     = margin_step_q;
  assign margin_words_o    = margin_words_q;

endmodule
