// Taprill read-path logic: register bus, read issue and training around the analog lane
module taprill_top
  import taprill_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        reg_req_i,
  input  logic        reg_we_i,
  input  logic [7:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,

  output logic        rd_start_o,
  output logic [1:0]  rd_phase_o,
  output logic [1:0]  rd_rank_o,
  output logic [3:0]  coarse_o,
  output logic [8:0]  gate_code_o,
  output logic [7:0]  dqs_code_o,
  output logic [3:0]  first_code_o,
  output logic [5:0]  vref_code_o,
  output logic [5:0]  trim_rise_o,
  output logic [5:0]  trim_fall_o,
  output logic        odt_one_o,
  output logic        cal_en_o,
  output logic        gate_train_o,
  output logic        frame_rst_o,

  input  logic        gate_sample_i,
  input  logic        missing_i,
  input  logic        rise_wclk_i,
  input  logic [3:0]  rise_word_i,
  input  logic        rise_first_i,
  input  logic        fall_wclk_i,
  input  logic [3:0]  fall_word_i,
  input  logic        fall_first_i,

  output logic [15:0] rdata_o,
  output logic        rdata_valid_o,
  output logic        train_done_o,
  output logic        train_fail_o
);

  assign reg_rdata_o   = '0;
  assign rd_start_o    = 1'b0;
  assign rd_phase_o    = '0;
  assign rd_rank_o     = '0;
  assign coarse_o      = '0;
  assign gate_code_o   = '0;
  assign dqs_code_o    = '0;
  assign first_code_o  = '0;
  assign vref_code_o   = '0;
  assign trim_rise_o   = '0;
  assign trim_fall_o   = '0;
  assign odt_one_o     = 1'b0;
  assign cal_en_o      = 1'b0;
  assign gate_train_o  = 1'b0;
  assign frame_rst_o   = 1'b0;
  assign rdata_o       = '0;
  assign rdata_valid_o = 1'b0;
  assign train_done_o  = 1'b0;
  assign train_fail_o  = 1'b0;

endmodule
