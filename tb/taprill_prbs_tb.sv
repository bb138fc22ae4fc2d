// Unit bench of taprill_prbs with its expected bursts, aligned checker and counters
`timescale 1ns / 1ps
module taprill_prbs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        advance = 1'b0;
  logic [15:0] expected;
  logic [15:0] received = '0;
  logic [15:0] compare = '0;
  logic [15:0] error_bits;
  logic        count_clear = 1'b0;
  logic        count = 1'b0;
  logic        count_lost = 1'b0;
  logic [31:0] errors, bits;

  taprill_prbs dut (
    .clk_i (clk), .rst_ni (rst_n),
    .advance_i (advance), .expected_o (expected),
    .received_i (received), .compare_i (compare), .error_bits_o (error_bits),
    .count_clear_i (count_clear), .count_i (count), .count_lost_i (count_lost),
    .errors_o (errors), .bits_o (bits)
  );

  always #2.5 clk = ~clk;

  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input logic [31:0] got, input logic [31:0] want);
    checks = checks + 1;
    if (got !== want) begin
      failures = failures + 1;
      $display("FAIL %s: 0x%0h, expected 0x%0h", name, got, want);
    end
  endtask

  // bit-serial reference, the model's Prbs7 step
  logic [6:0] state = 7'h7f;

  function automatic logic [15:0] serial_burst();
    logic b;
    for (int i = 0; i < 16; i++) begin
      b = state[6] ^ state[5];
      serial_burst[i] = b;
      state = {state[5:0], b};
    end
  endfunction

  logic [15:0] first_bursts [3] = '{16'h3040, 16'h4f14, 16'h5734};
  logic [15:0] want;

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    @(negedge clk);

    // the model's first bursts from seed 0x7f, then 127 bursts against the serial reference
    for (int k = 0; k < 254; k++) begin
      want = serial_burst();
      if (k < 3) check($sformatf("model burst %0d", k), 32'(expected), 32'(first_bursts[k]));
      check($sformatf("burst %0d", k), 32'(expected), 32'(want));
      advance = 1'b1;
      @(negedge clk);
      advance = 1'b0;
      @(negedge clk);
    end
    check("period of 127 bursts", 32'(expected), 32'(first_bursts[0]));

    // checker: flipped bits are reported where they are, not shifted
    compare = 16'h3040;
    received = 16'h3040 ^ 16'h8001;
    #1 check("error bits", 32'(error_bits), 32'h8001);
    received = 16'h3040 ^ 16'h0002;
    #1 check("error bit 1", 32'(error_bits), 32'h0002);

    // counters: two bursts with 3 and 0 errors, then a lost burst, then clear, each two cycles late
    @(negedge clk);
    count_clear = 1'b1;
    @(negedge clk);
    count_clear = 1'b0;
    received = 16'h3040 ^ 16'h0111;
    count = 1'b1;
    @(negedge clk);
    received = 16'h3040;
    @(negedge clk);
    count = 1'b0;
    count_lost = 1'b1;
    @(negedge clk);
    count_lost = 1'b0;
    check("errors two cycles late", errors, 32'd3);
    check("bits two cycles late", bits, 32'd16);
    repeat (2) @(negedge clk);
    check("errors", errors, 32'd19);
    check("bits", bits, 32'd48);
    count_clear = 1'b1;
    @(negedge clk);
    count_clear = 1'b0;
    @(negedge clk);
    check("errors before the clear", errors, 32'd19);
    @(negedge clk);
    check("errors cleared", errors, 32'd0);
    check("bits cleared", bits, 32'd0);

    // carries out of the lower half of the error count: 8193 lost bursts pass 65536 twice
    count_lost = 1'b1;
    repeat (8193) @(negedge clk);
    count_lost = 1'b0;
    repeat (2) @(negedge clk);
    check("errors past two carries", errors, 32'd131088);
    check("bits past two carries", bits, 32'd131088);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
