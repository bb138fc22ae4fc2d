// Taprill logic constants, register map and types
package taprill_pkg;

  // lane geometry
  localparam int unsigned Ranks = 4;
  localparam int unsigned GateN0 = 2;            // open_early = t_capture + (n0 + rd_phase + coarse) tCK + td
  localparam int unsigned CoarseMax = 15;
  localparam int unsigned GateCodeMax = 511;
  localparam int unsigned DqsCodeMax = 255;
  localparam int unsigned FirstCodeMax = 15;
  localparam int unsigned VrefCodeMax = 63;
  // vref_gen's tap would reach VDDQ, the bus's 1 level, at this code (0.64 + 0.24 x code / 63)
  localparam int unsigned VrefRailCode = 94;

  // training constants
  localparam int unsigned GateSpacingTck = 18;   // gate training bursts follow an idle bus
  localparam int unsigned DqsSpacingTck = 10;
  localparam int unsigned SameRankMinTck = 2;    // same-rank reads at least tCCD + 2 apart
  localparam int unsigned GateStride = 28;       // coarse sweep fine stride, at most 28 codes
  localparam int unsigned GateStrideSteps = 11;  // 0 to 280 codes
  localparam int unsigned GateSweepSpan = GateStride * (GateStrideSteps - 1);
  localparam int unsigned CptSlotSplit = 256;    // cpt from the later slot at or above this fine code
  // The gate latch passes edges only from open_late plus its open latency (up to 230 ps at slow
  // in the characterisation files), so the window ends this many 1/32 tCK before edge -2 after
  // an idle bus, the earliest edge -2 comes.
  localparam int unsigned GateOpenThirtySeconds = 7;
  localparam int unsigned DqsBurstsPerCode = 4;
  localparam int unsigned CalReadsPerStep = 8;   // 8 decisions per slicer a read, 64 a step
  localparam int unsigned CalMajority = 32;
  localparam int unsigned TrimMagnitudeMax = 31;
  localparam int unsigned SampleSettleCycles = 3;  // gate_sample read this long after the code step

  // The fine delay of the gate is at most one tCK per 64 codes (step at most 19.5 ps), so
  // the code hold of an untrained read is counted from the code's upper bits.
  localparam int unsigned FineShiftTck = 6;

  // modes of the bus, with 1, 2, 2, 3, 3 and 4 ranks
  typedef enum logic [2:0] {
    Mode1D1R   = 3'd0,
    Mode1D2R   = 3'd1,
    Mode2D1R1R = 3'd2,
    Mode2D1R2R = 3'd3,
    Mode2D2R1R = 3'd4,
    Mode2D2R2R = 3'd5
  } mode_e;

  // register word addresses
  localparam logic [7:0] RegId           = 8'h00;
  localparam logic [7:0] RegControl      = 8'h01;
  localparam logic [7:0] RegConfig       = 8'h02;
  localparam logic [7:0] RegStatus       = 8'h03;
  localparam logic [7:0] RegFlags        = 8'h04;
  localparam logic [7:0] RegStepTimeout  = 8'h05;
  localparam logic [7:0] RegReadTimeout  = 8'h06;
  localparam logic [7:0] RegVrefStartA   = 8'h07;
  localparam logic [7:0] RegVrefStartB   = 8'h08;
  localparam logic [7:0] RegVref         = 8'h09;
  localparam logic [7:0] RegTrim         = 8'h0a;
  localparam logic [7:0] RegGap          = 8'h0b;
  localparam logic [7:0] RegCpt          = 8'h0c;
  localparam logic [7:0] RegHold         = 8'h0d;
  localparam logic [7:0] RegRankGate     = 8'h10;  // one a rank, 0x10 to 0x13
  localparam logic [7:0] RegRankStrobe   = 8'h14;
  localparam logic [7:0] RegRankWindow   = 8'h18;
  localparam logic [7:0] RegRankEye      = 8'h1c;
  localparam logic [7:0] RegMission      = 8'h20;
  localparam logic [7:0] RegMissionReads = 8'h21;
  localparam logic [7:0] RegErrors       = 8'h22;
  localparam logic [7:0] RegBits         = 8'h23;
  localparam logic [7:0] RegReadsDone    = 8'h24;
  localparam logic [7:0] RegRankEdge     = 8'h28;
  localparam logic [7:0] RegRankFirst    = 8'h2c;

  // control bits, each a single-cycle command
  localparam int unsigned ControlTrain      = 0;
  localparam int unsigned ControlMission    = 1;
  localparam int unsigned ControlStop       = 2;
  localparam int unsigned ControlFrameReset = 3;
  localparam int unsigned ControlFlagsClear = 4;

  localparam logic [31:0] IdValue = 32'h5441_5052;

  // flags, one bit a cause
  localparam int unsigned FlagTrimRise     = 0;
  localparam int unsigned FlagTrimFall     = 1;
  localparam int unsigned FlagGateEdge     = 2;
  localparam int unsigned FlagGateIsolated = 3;
  localparam int unsigned FlagCpt          = 4;
  localparam int unsigned FlagDqsEye       = 5;
  localparam int unsigned FlagVref         = 6;
  localparam int unsigned FlagFirstEdge    = 7;
  localparam int unsigned FlagMiddleRank   = 8;
  localparam int unsigned FlagWindow       = 9;
  localparam int unsigned FlagVerify       = 10;
  localparam int unsigned FlagStepTimeout  = 11;
  localparam int unsigned FlagReadTimeout  = 12;
  localparam int unsigned FlagMissing      = 13;
  localparam int unsigned FlagFirstPair    = 14;
  localparam int unsigned FlagCoarseRange  = 15;
  localparam int unsigned FlagConfig       = 16;
  localparam int unsigned Flags            = 17;

  // sequencer steps, as shown in the status register
  typedef enum logic [3:0] {
    StepIdle     = 4'd0,
    StepOffset   = 4'd1,
    StepGate     = 4'd2,
    StepDqs      = 4'd3,
    StepVref     = 4'd4,
    StepDqsAgain = 4'd5,
    StepFirst    = 4'd6,
    StepRankGap  = 4'd7,
    StepDone     = 4'd8,
    StepFailed   = 4'd9,
    StepMission  = 4'd10
  } step_e;

  // codes of one read
  typedef struct packed {
    logic [3:0] coarse;
    logic [8:0] gate_code;
    logic [7:0] dqs_code;
    logic [3:0] first_code;
  } read_codes_t;

  // a read asked of the command logic
  typedef struct packed {
    logic [1:0]  rank;
    read_codes_t codes;
    logic [4:0]  spacing_tck;  // least distance from the previous read
    logic        gate_only;    // no burst comes back, gate_sample is the result
    logic [11:0] tag;
  } read_request_t;

  // what came back for one read, in command order
  typedef struct packed {
    logic [11:0] tag;
    logic [15:0] error_bits;   // received XOR expected, bit 0 first
    logic [15:0] data;
    logic        sample;       // gate_sample of a gate-only read
    logic        lost;         // no burst within the read time-out
  } read_result_t;

  // PRBS7 (x^7 + x^6 + 1) one burst at a time, as {next state, bits with bit 0 first}
  function automatic logic [22:0] prbs_burst(input logic [6:0] state);
    logic [6:0] s;
    logic [15:0] bits;
    logic b;
    s = state;
    bits = '0;
    for (int i = 0; i < 16; i++) begin
      b = s[6] ^ s[5];
      bits[i] = b;
      s = {s[5:0], b};
    end
    return {s, bits};
  endfunction

endpackage
