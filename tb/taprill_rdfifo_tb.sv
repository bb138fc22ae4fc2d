// Unit bench of taprill_rdfifo: word order and capture on the falling word clock, pairing by first-of-burst flag, flush on frame_rst and cal_en
`timescale 1ps / 1ps
module taprill_rdfifo_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        frame_rst = 1'b0;
  logic        cal_en = 1'b0;
  logic        rise_wclk = 1'b0, fall_wclk = 1'b0;
  logic [3:0]  rise_word = '0, fall_word = '0;
  logic        rise_first = 1'b0, fall_first = 1'b0;
  logic [15:0] burst;
  logic        burst_valid, pair_error;

  taprill_rdfifo dut (
    .clk_i (clk), .rst_ni (rst_n), .frame_rst_i (frame_rst), .cal_en_i (cal_en),
    .rise_wclk_i (rise_wclk), .rise_word_i (rise_word), .rise_first_i (rise_first),
    .fall_wclk_i (fall_wclk), .fall_word_i (fall_word), .fall_first_i (fall_first),
    .burst_o (burst), .burst_valid_o (burst_valid), .pair_error_o (pair_error)
  );

  always #2500 clk = ~clk;

  int failures = 0;
  int checks = 0;
  logic [15:0] received [$];
  int pair_errors = 0;

  always @(posedge clk) begin
    if (burst_valid) received.push_back(burst);
    if (pair_error) pair_errors = pair_errors + 1;
  end

  task automatic check(input string name, input int got, input int want);
    checks = checks + 1;
    if (got != want) begin
      failures = failures + 1;
      $display("FAIL %s: %0d, expected %0d", name, got, want);
    end
  endtask

  // demux4 word timing, from its design deck at fast and slow: the word follows the rising wclk by
  // the register's clock-to-q, and the FIFO takes it on the falling wclk
  localparam int WclkToQMin = 123;
  localparam int WclkToQMax = 345;
  localparam int WclkWidth = 988;
  localparam int WordPeriod = 5000;

  // one word clock pulse of one demux, the word at the slowest or the fastest clock-to-q
  task automatic pulse(ref logic wclk, ref logic [3:0] word, ref logic first,
                       input logic [3:0] value, input logic value_first, input logic early);
    wclk = 1'b1;
    if (early) #(WclkToQMin);
    else #(WclkToQMax);
    word = value;
    first = value_first;
    if (early) #(WclkWidth - WclkToQMin);
    else #(WclkWidth - WclkToQMax);
    wclk = 1'b0;
  endtask

  // one demux word on each side; the fall demux follows the rise demux by 313 ps
  task automatic word(input logic [3:0] rise, input logic [3:0] fall, input logic first,
                      input logic early = 1'b0);
    fork
      pulse(rise_wclk, rise_word, rise_first, rise, first, early);
      begin
        #313;
        pulse(fall_wclk, fall_word, fall_first, fall, first, early);
      end
    join
    #(WordPeriod - 313 - WclkWidth);
  endtask

  // a burst in the demuxes' order: rise bits 0, 2, 4, 6 then 8 to 14, fall bits 1, 3, 5, 7 then 9 to 15
  task automatic send(input logic [15:0] bits, input logic early = 1'b0);
    word({bits[6], bits[4], bits[2], bits[0]}, {bits[7], bits[5], bits[3], bits[1]}, 1'b1, early);
    word({bits[14], bits[12], bits[10], bits[8]}, {bits[15], bits[13], bits[11], bits[9]}, 1'b0, early);
  endtask

  task automatic frame_reset();
    @(negedge clk) frame_rst = 1'b1;
    repeat (4) @(negedge clk);
    frame_rst = 1'b0;
    repeat (8) @(negedge clk);
  endtask

  logic [15:0] pattern [6] = '{16'h3040, 16'h4f14, 16'h5734, 16'hffff, 16'h0001, 16'h8000};

  initial begin
    #1000 rst_n = 1'b0;
    #10000 rst_n = 1'b1;
    #20000;

    // bursts back to back, 12.5 ns apart as at a 10 tCK gap
    for (int k = 0; k < 6; k++) begin
      send(pattern[k]);
      #2500;
    end
    #50000;
    check("bursts", received.size(), 6);
    for (int k = 0; k < 6 && k < received.size(); k++) check($sformatf("burst %0d", k), int'(received[k]), int'(pattern[k]));
    check("pair errors", pair_errors, 0);

    // flags that disagree are reported and drop the pair
    received.delete();
    fork
      pulse(rise_wclk, rise_word, rise_first, 4'h5, 1'b1, 1'b0);
      pulse(fall_wclk, fall_word, fall_first, 4'ha, 1'b0, 1'b0);
    join
    #50000;
    check("pair error on disagreeing flags", pair_errors, 1);
    check("no burst from a bad pair", received.size(), 0);
    frame_reset();

    // a burst cut after its first words, then frame_rst: the next burst reads whole
    pair_errors = 0;
    word(4'hf, 4'hf, 1'b1);
    #50000;
    frame_reset();
    send(16'h1234);
    #50000;
    check("burst after frame_rst", received.size(), 1);
    if (received.size() > 0) check("burst after frame_rst bits", int'(received[0]), 32'h1234);
    check("no pair error after frame_rst", pair_errors, 0);

    // a half-burst left when cal_en falls is flushed
    received.delete();
    cal_en = 1'b1;
    word(4'h3, 4'hc, 1'b1);
    #20000;
    @(negedge clk) cal_en = 1'b0;
    repeat (8) @(negedge clk);
    send(16'hbeef);
    #50000;
    check("burst after cal_en fall", received.size(), 1);
    if (received.size() > 0) check("burst after cal_en fall bits", int'(received[0]), 32'hbeef);
    check("no pair error after cal_en fall", pair_errors, 0);

    // Words that change just after the rising wclk, each over lines that hold its complement: a FIFO
    // written on the rising edge would take every bit wrong.
    word(4'ha, 4'h9, 1'b0);
    #50000;
    frame_reset();
    received.delete();
    pair_errors = 0;
    send(16'hc639, 1'b1);
    #50000;
    check("burst from early words", received.size(), 1);
    if (received.size() > 0) check("burst from early words bits", int'(received[0]), 32'hc639);
    check("no pair error from early words", pair_errors, 0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
