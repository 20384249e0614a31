// Register map, sequencer codes and transmitter patterns shared by the rx_logic testbenches.
package rx_bench_pkg;

  localparam int WordClockLimit = 20000;

  // REGISTERS
  typedef enum logic [11:0] {
    AddrCtrl         = 12'h000,
    AddrStatus       = 12'h004,
    AddrBoost        = 12'h008,
    AddrCalTimeout   = 12'h00C,
    AddrLockTimeout  = 12'h010,
    AddrTrainTimeout = 12'h014,
    AddrWindow       = 12'h018,
    AddrReversals    = 12'h01C,
    AddrResetLevel   = 12'h020,
    AddrTrim         = 12'h024,
    AddrThrE         = 12'h028,
    AddrThrO         = 12'h02C,
    AddrLevelE       = 12'h030,
    AddrLevelO       = 12'h034,
    AddrCycles       = 12'h038,
    AddrPrbs         = 12'h03C,
    AddrMargin       = 12'h040,
    AddrPrbsSel      = 12'h044,
    AddrTable        = 12'h100
  } address_e;

  // SEQUENCER STATES AND FAIL CAUSES
  typedef enum int {
    StateIdle       = 0,
    StateCalLowEnd  = 1,
    StateCalHighEnd = 2,
    StateCalTrack   = 3,
    StateLock       = 4,
    StateTrain      = 5,
    StateHold       = 6,
    StateFail       = 7
  } state_e;

  typedef enum int {
    CauseNone           = 0,
    CauseTrimPolarity   = 1,
    CauseOffsetRange    = 2,
    CauseNotQuiet       = 3,
    CauseCalTimeout     = 4,
    CauseNoLock         = 5,
    CauseThresholdRange = 6,
    CauseTrainTimeout   = 7
  } cause_e;

  // TRANSMITTER PATTERNS
  typedef enum int {
    PatternPrbs7,                              // x^7 + x^6 + 1 from seed 0x7F
    PatternPrbs31,                             // x^31 + x^28 + 1 from all ones
    Pattern0011
  } pattern_e;

  // Signed field of a register value
  function automatic int field(logic [31:0] value, int low, int width);
    int code = int'((value >> low) & ((32'd1 << width) - 32'd1));
    return code >= (1 << (width - 1)) ? code - (1 << width) : code;
  endfunction

  // Codes in register order (eh, el, oh, ol) from the TRIM, THR_E and THR_O values
  function automatic void decode_codes(input logic [31:0] trim_value, input logic [31:0] thr_even,
                                       input logic [31:0] thr_odd, output int trim[4], output int thr[4]);
    foreach (trim[i]) trim[i] = field(trim_value, 8 * i, 7);
    thr[0] = field(thr_even, 0, 8);
    thr[1] = field(thr_even, 8, 8);
    thr[2] = field(thr_odd, 0, 8);
    thr[3] = field(thr_odd, 8, 8);
  endfunction

endpackage
