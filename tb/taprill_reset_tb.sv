// Reset bench: every output bit of taprill_top must be known after reset
`timescale 1ns / 1ps
module taprill_reset_tb;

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

  taprill_top dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .reg_req_i     (reg_req),
    .reg_we_i      (reg_we),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_rdata_o   (reg_rdata),
    .rd_start_o    (rd_start),
    .rd_phase_o    (rd_phase),
    .rd_rank_o     (rd_rank),
    .coarse_o      (coarse),
    .gate_code_o   (gate_code),
    .dqs_code_o    (dqs_code),
    .first_code_o  (first_code),
    .vref_code_o   (vref_code),
    .trim_rise_o   (trim_rise),
    .trim_fall_o   (trim_fall),
    .odt_one_o     (odt_one),
    .cal_en_o      (cal_en),
    .gate_train_o  (gate_train),
    .frame_rst_o   (frame_rst),
    .gate_sample_i (1'b0),
    .missing_i     (1'b0),
    .rise_wclk_i   (1'b0),
    .rise_word_i   (4'h0),
    .rise_first_i  (1'b0),
    .fall_wclk_i   (1'b0),
    .fall_word_i   (4'h0),
    .fall_first_i  (1'b0),
    .rdata_o       (rdata),
    .rdata_valid_o (rdata_valid),
    .train_done_o  (train_done),
    .train_fail_o  (train_fail)
  );

  always #2.5 clk = ~clk;

  // all outputs as one vector
  wire [102:0] outputs = {reg_rdata, rd_start, rd_phase, rd_rank, coarse, gate_code, dqs_code,
                          first_code, vref_code, trim_rise, trim_fall, odt_one, cal_en, gate_train,
                          frame_rst, rdata, rdata_valid, train_done, train_fail};

  logic [102:0] unknown = '0;
  integer       count;
  logic         checking = 1'b0;

  always @(negedge clk) begin
    if (checking) begin
      for (int i = 0; i < 103; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
    end
  end

  // a real falling edge, so the asynchronous resets fire without a clock
  initial begin
    #1 rst_n = 1'b0;
    repeat (8) @(posedge clk);
    checking = 1'b1;
    #1 rst_n = 1'b1;
    repeat (200) @(posedge clk);

    // read back every register word
    for (int address = 0; address < 64; address++) begin
      @(posedge clk);
      #1;
      reg_req  = 1'b1;
      reg_addr = 8'(address);
      @(posedge clk);
      #1;
      reg_req  = 1'b0;
    end
    repeat (20) @(posedge clk);

    count = 0;
    for (int i = 0; i < 103; i++) count = count + unknown[i];
    $display("unknown_outputs = %0d", count);
    $display("outputs = %0d", 103);
    $finish;
  end

endmodule
