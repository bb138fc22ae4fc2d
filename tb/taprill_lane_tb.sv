// Behavioural lane around taprill_top, training every rank of a mode and then running mission traffic
`timescale 1ps / 1ps
module taprill_lane_tb;

  // lane figures, ps
  localparam real Tck = 1250.0;
  localparam real Ui = 625.0;
  localparam int  Cl = 8;
  localparam int  N0 = 2;
  localparam real GateTd = 100.0;
  localparam real GateFine0 = 300.0;
  localparam real GateOpen = 150.0;
  localparam real StrobeZero = 900.0;
  localparam real StrobeStep = 5.0;
  localparam real FirstStep = 16.0;
  localparam real HalfEye = 220.0;
  localparam real EarlyIdle = 150.0;
  localparam real EarlyAfter = 80.0;
  localparam real EdgeLate = 30.0;
  localparam real OffsetFall = 7.0;
  localparam real TrimStep = 2.0;

  real flight [4];
  real skew [4];             // DQ later than DQS, ps, so each rank has its own DQS code
  real GateStep = 8.0;        // ps a gate fine code
  real GateClose = 200.0;     // ps from the 9th falling edge to the latch's close
  int  expect_gap = 10;
  int  expect_flags = 0;
  real OffsetRise = -11.0;    // mV
  real shift = 0.0;           // ps added to every rank's flight
  int  drop = -1;             // mission read whose strobe is lost
  int  mission_index = 0;
  int  vref_low [4];
  int  vref_high [4];
  int  mode = 2;
  int  every = 0;
  int  gap_override = 0;
  int  ranks;
  int  mission_reads = 2000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        reg_req = 1'b0;
  logic        reg_we = 1'b0;
  logic [7:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  wire  [31:0] reg_rdata;
  wire         rd_start;
  wire  [1:0]  rd_phase, rd_rank;
  wire  [3:0]  coarse, first_code;
  wire  [8:0]  gate_code;
  wire  [7:0]  dqs_code;
  wire  [5:0]  vref_code, trim_rise, trim_fall;
  wire         odt_one, cal_en, gate_train, frame_rst;
  wire  [15:0] rdata;
  wire         rdata_valid, train_done, train_fail;
  logic        gate_sample = 1'b0;
  logic        missing = 1'b0;
  logic        rise_wclk = 1'b0, fall_wclk = 1'b0;
  logic [3:0]  rise_word = '0, fall_word = '0;
  logic        rise_first = 1'b0, fall_first = 1'b0;

  taprill_top dut (
    .clk_i (clk), .rst_ni (rst_n),
    .reg_req_i (reg_req), .reg_we_i (reg_we), .reg_addr_i (reg_addr), .reg_wdata_i (reg_wdata),
    .reg_rdata_o (reg_rdata),
    .rd_start_o (rd_start), .rd_phase_o (rd_phase), .rd_rank_o (rd_rank), .coarse_o (coarse),
    .gate_code_o (gate_code), .dqs_code_o (dqs_code), .first_code_o (first_code),
    .vref_code_o (vref_code), .trim_rise_o (trim_rise), .trim_fall_o (trim_fall),
    .odt_one_o (odt_one), .cal_en_o (cal_en), .gate_train_o (gate_train), .frame_rst_o (frame_rst),
    .gate_sample_i (gate_sample), .missing_i (missing),
    .rise_wclk_i (rise_wclk), .rise_word_i (rise_word), .rise_first_i (rise_first),
    .fall_wclk_i (fall_wclk), .fall_word_i (fall_word), .fall_first_i (fall_first),
    .rdata_o (rdata), .rdata_valid_o (rdata_valid), .train_done_o (train_done), .train_fail_o (train_fail)
  );

  always #2500 clk = ~clk;

  // preamble edge of each burst on the bus
  real preamble [1024];
  int  bursts = 0;
  real latch_close = 0.0;     // when the last opened latch closes
  logic latch_stuck = 1'b0;   // a latch that never got its 18 edges

  function automatic logic dqs_level(input real t);
    real offset;
    dqs_level = 1'b0;
    for (int i = (bursts > 8 ? bursts - 8 : 0); i < bursts; i++) begin
      offset = t - preamble[i % 1024];
      if (offset >= 0.0 && offset < Ui) dqs_level = 1'b1;
      else if (offset >= 2.0 * Ui && offset < 18.0 * Ui)
        dqs_level = (int'($floor((offset - 2.0 * Ui) / Ui)) % 2) == 0;
    end
  endfunction

  // DRAM side PRBS7 (x^7 + x^6 + 1), seed 0x7f, 16 bits a read in command order
  logic [6:0] prbs = 7'h7f;

  function automatic logic [15:0] next_burst();
    logic b;
    for (int i = 0; i < 16; i++) begin
      b = prbs[6] ^ prbs[5];
      next_burst[i] = b;
      prbs = {prbs[5:0], b};
    end
  endfunction

  task automatic deliver(input logic [15:0] bits, input real at);
    #(at);
    rise_word = {bits[6], bits[4], bits[2], bits[0]};
    fall_word = {bits[7], bits[5], bits[3], bits[1]};
    rise_first = 1'b1; fall_first = 1'b1;
    #200 rise_wclk = 1'b1; fall_wclk = 1'b1;
    #1000 rise_wclk = 1'b0; fall_wclk = 1'b0;
    #1000;
    rise_word = {bits[14], bits[12], bits[10], bits[8]};
    fall_word = {bits[15], bits[13], bits[11], bits[9]};
    rise_first = 1'b0; fall_first = 1'b0;
    #200 rise_wclk = 1'b1; fall_wclk = 1'b1;
    #1000 rise_wclk = 1'b0; fall_wclk = 1'b0;
  endtask

  // one read, from its command at time start
  task automatic read(input real start, input int rank, input int coarse_taken, input logic [15:0] sent,
                      input logic training, input logic calibrating, input logic lost);
    real pad, open_late, early, strobe, sample, centre, vos_rise, vos_fall, idle_gap;
    int  fine, dqs, first, vref;
    logic [15:0] got;
    logic rise_decision, fall_decision;
    pad = start + Cl * Tck + flight[rank];
    idle_gap = bursts == 0 ? 1.0e9 : pad - (preamble[(bursts - 1) % 1024] + 18.0 * Ui);
    preamble[bursts % 1024] = pad;
    bursts = bursts + 1;
    early = (idle_gap > 2.0 * Tck ? EarlyIdle : EarlyAfter) + 20.0 * rank;

    #(start + (N0 + coarse_taken) * Tck - $realtime);
    fine = gate_code;
    open_late = start + (1 + N0 + coarse_taken) * Tck + GateTd + GateFine0 + fine * GateStep;
    #(open_late - $realtime);
    dqs = dqs_code;
    first = first_code;
    vref = vref_code;
    gate_sample = dqs_level(open_late);
    if (training) return;

    if (latch_stuck || (!calibrating && open_late < latch_close)) missing = 1'b1;
    if (missing) return;
    if (lost || (!calibrating && open_late + GateOpen > pad - early)) begin
      latch_stuck = 1'b1;
      return;
    end
    latch_close = pad + 17.0 * Ui + GateClose;

    // decisions
    vos_rise = OffsetRise + (trim_rise[5] ? 1.0 : -1.0) * trim_rise[4:0] * TrimStep;
    vos_fall = OffsetFall + (trim_fall[5] ? 1.0 : -1.0) * trim_fall[4:0] * TrimStep;
    rise_decision = vos_rise < 0.0;
    fall_decision = vos_fall < 0.0;
    for (int k = 0; k < 16; k++) begin
      strobe = StrobeZero + dqs * StrobeStep;
      if (k == 0)      sample = pad - early + first * FirstStep + strobe;
      else if (k == 1) sample = pad + Ui + EdgeLate + strobe;
      else             sample = pad + k * Ui + strobe;
      centre = pad + 2.0 * Ui + k * Ui + 0.5 * Ui + skew[rank];
      if (calibrating) got[k] = k % 2 == 0 ? rise_decision : fall_decision;
      else if ((sample - centre) < HalfEye && (centre - sample) < HalfEye
               && vref >= vref_low[rank] && vref <= vref_high[rank]) got[k] = sent[k];
      else got[k] = ~sent[k];
    end
    deliver(got, pad + 20.0 * Ui - $realtime);
  endtask

  // commands, with the spacing of mission reads
  real start_time;
  real last_start = -1.0e9;
  real spacing_min = 1.0e9, spacing_max = 0.0;
  logic in_mission = 1'b0;
  logic [15:0] sent;

  // seen half a cycle after the clk_i edge that starts the read
  always @(negedge clk) begin
    if (rd_start) begin
      start_time = $realtime - 2500.0 + rd_phase * Tck;
      sent = next_burst();
      if (in_mission && last_start > 0.0) begin
        if (start_time - last_start < spacing_min) spacing_min = start_time - last_start;
        if (start_time - last_start > spacing_max) spacing_max = start_time - last_start;
      end
      last_start = start_time;
      if (in_mission) mission_index = mission_index + 1;
      fork
        read(start_time, rd_rank, coarse, sent, gate_train, cal_en, in_mission && mission_index == drop);
      join_none
    end
  end

  always @(posedge frame_rst) begin
    missing = 1'b0;
    latch_stuck = 1'b0;
  end

  // register bus
  task automatic write_register(input logic [7:0] address, input logic [31:0] value);
    @(posedge clk); #1;
    reg_req = 1'b1; reg_we = 1'b1; reg_addr = address; reg_wdata = value;
    @(posedge clk); #1;
    reg_req = 1'b0; reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [7:0] address, output logic [31:0] value);
    @(posedge clk); #1;
    reg_req = 1'b1; reg_we = 1'b0; reg_addr = address;
    @(posedge clk); #1;
    reg_req = 1'b0;
    value = reg_rdata;
  endtask

  int failures = 0;
  logic [31:0] value;

  // trim rule on a noiseless slicer
  function automatic int rule_code(input real offset);
    int magnitude;
    magnitude = 0;
    for (int m = 0; m < 32; m++)
      if ((offset < 0.0) ? (offset + m * TrimStep < 0.0) : (offset - m * TrimStep >= 0.0)) magnitude = m;
    return (offset < 0.0 ? 32 : 0) + magnitude;
  endfunction

  task automatic expect_value(input string name, input int got, input int low, input int high);
    if (got < low || got > high) begin
      failures = failures + 1;
      $display("FAIL %s = %0d, expected %0d to %0d", name, got, low, high);
    end else begin
      $display("ok   %s = %0d", name, got);
    end
  endtask

  initial begin
    vref_low[0] = 20; vref_high[0] = 52; vref_low[1] = 26; vref_high[1] = 58;
    vref_low[2] = 22; vref_high[2] = 55; vref_low[3] = 24; vref_high[3] = 56;
    if ($value$plusargs("mode=%d", mode)) ;
    if ($value$plusargs("reads=%d", mission_reads)) ;
    if ($value$plusargs("every=%d", every)) ;
    if ($value$plusargs("gap=%d", gap_override)) ;
    if ($value$plusargs("gatestep=%f", GateStep)) ;
    if ($value$plusargs("offset=%f", OffsetRise)) ;
    if ($value$plusargs("shift=%f", shift)) ;
    if ($value$plusargs("drop=%d", drop)) ;
    if ($value$plusargs("close=%f", GateClose)) ;
    if ($value$plusargs("expect_gap=%d", expect_gap)) ;
    if ($value$plusargs("expect_flags=%d", expect_flags)) ;
    // ranks along the fly-by bus, 0.9 ns from first to last, and a lower VREF centre in one-rank mode
    ranks = mode == 0 ? 1 : (mode <= 2 ? 2 : (mode <= 4 ? 3 : 4));
    for (int r = 0; r < ranks; r++) begin
      flight[r] = shift + (ranks == 1 ? 300.0 : 300.0 + r * 900.0 / (ranks - 1));
      skew[r] = 40.0 * r;
    end
    if (mode == 0) begin
      vref_low[0] = 8;
      vref_high[0] = 30;
    end
    #1000 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);

    write_register(8'h02, {18'h0, 2'd3, 4'd1, 4'd8, 4'(mode)});
    write_register(8'h01, 32'h1);
    fork
      begin
        wait (train_done || train_fail);
      end
      begin
        #(800_000_000);
        $display("FAIL training did not end");
        failures = failures + 1;
      end
    join_any
    disable fork;
    $display("training ended at %0.1f us", $realtime / 1.0e6);
    read_register(8'h03, value); $display("status 0x%08x", value);
    read_register(8'h04, value); $display("flags  0x%08x", value);
    if (rule_code(OffsetRise) % 32 == 31) begin
      // beyond the trim range, so flagged and left at full magnitude
      expect_value("trim_rise_flag", value[0], 1, 1);
      expect_value("train_fail", train_fail, 1, 1);
      read_register(8'h0a, value);
      expect_value("trim_rise", value[5:0], rule_code(OffsetRise), rule_code(OffsetRise));
      $display("failures = %0d", failures);
      $finish;
    end
    expect_value("flags", value, expect_flags, expect_flags);
    if (expect_flags != 0) begin
      $display("failures = %0d", failures);
      $finish;
    end
    expect_value("train_done", train_done, 1, 1);
    read_register(8'h0a, value);
    expect_value("trim_rise", value[5:0], rule_code(OffsetRise), rule_code(OffsetRise));
    expect_value("trim_fall", value[13:8], rule_code(OffsetFall), rule_code(OffsetFall));
    read_register(8'h09, value); $display("vref %0d", value);
    read_register(8'h0b, value); $display("gap 0x%08x", value);
    expect_value("gap_tck", value[4:0], expect_gap, expect_gap);
    read_register(8'h0c, value); $display("cpt %0d delta %0d", value[9:0], value[28:16]);
    expect_value("cpt", value[9:0], int'(Tck / GateStep) - 2, int'(Tck / GateStep) + 2);
    for (int r = 0; r < ranks; r++) begin
      read_register(8'h10 + r, value); $display("rank %0d coarse %0d gate_code %0d offset %0d", r, value[3:0], value[16:8], value[23:20]);
      read_register(8'h14 + r, value); $display("rank %0d dqs_code %0d first_code %0d", r, value[7:0], value[11:8]);
      read_register(8'h18 + r, value); $display("rank %0d position %0d window %0d", r, value[12:0], value[28:16]);
      read_register(8'h1c + r, value); $display("rank %0d eye %0d..%0d vref %0d..%0d", r, value[7:0], value[15:8], value[21:16], value[29:24]);
      read_register(8'h28 + r, value); $display("rank %0d edge %0d cpt %0d", r, value[12:0], value[25:16]);
      read_register(8'h2c + r, value); $display("rank %0d bit-0 passes idle %0d right %0d left, after %0d right %0d left", r, value[4:0], value[12:8], value[20:16], value[28:24]);
    end

    // mission traffic
    write_register(8'h21, mission_reads);
    // the first and last rank alternating, or every rank in turn
    write_register(8'h20, (every ? 32'h10 : 32'((ranks - 1) << 2)) | 32'(gap_override << 8));
    in_mission = 1'b1;
    last_start = -1.0e9;
    write_register(8'h01, 32'h2);
    repeat (4) @(posedge clk);
    value = 32'h80;
    while (value[7]) read_register(8'h03, value);
    if (drop >= 0) begin
      // The lost strobe stops traffic with a flag, and frame_rst releases it.
      read_register(8'h04, value); expect_value("missing_flag", value[13], 1, 1);
      read_register(8'h03, value); expect_value("mission_stopped", value[8], 1, 1);
      read_register(8'h24, value); $display("reads before the stop %0d", value);
      write_register(8'h01, 32'h8);
      value = 32'h100;
      while (value[8]) read_register(8'h03, value);
      write_register(8'h01, 32'h10);
      drop = -1;
      last_start = -1.0e9;
      spacing_min = 1.0e9;
      spacing_max = 0.0;
      write_register(8'h01, 32'h2);
      repeat (4) @(posedge clk);
      value = 32'h80;
      while (value[7]) read_register(8'h03, value);
      read_register(8'h04, value); expect_value("flags_after_frame_rst", value, 0, 0);
    end
    // a rank switch under tCCD + 2 may collide on the bus, so only its spacing is judged
    if (gap_override == 0 || gap_override >= 10) begin
      read_register(8'h22, value); expect_value("errors", value, 0, 0);
      read_register(8'h23, value); expect_value("bits", value, 16 * mission_reads, 16 * mission_reads);
    end
    expect_value("mission_spacing_min_tck", int'(spacing_min / Tck), gap_override == 0 ? expect_gap : gap_override, gap_override == 0 ? expect_gap : gap_override);
    expect_value("mission_spacing_max_tck", int'(spacing_max / Tck), gap_override == 0 ? expect_gap : gap_override, gap_override == 0 ? expect_gap : gap_override);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
