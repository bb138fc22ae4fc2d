// Taprill read-path logic with the register bus, read commands and training around the analog lane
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

  // synchronisers
  logic gate_sample, missing;

  taprill_sync u_sample_sync (.clk_i, .rst_ni, .d_i(gate_sample_i), .q_o(gate_sample));
  taprill_sync u_missing_sync (.clk_i, .rst_ni, .d_i(missing_i), .q_o(missing));

  // registers
  logic [4:0]  control;
  logic [2:0]  mode;
  logic [3:0]  tccd, guard, hold;
  logic [1:0]  raises;
  logic [31:0] step_timeout, mission_reads, status, errors, bits, reads_done;
  logic [13:0] read_timeout;
  logic [35:0] vref_start;
  logic [4:0]  gap;
  logic [9:0]  cpt;
  logic [9:0]  mission;
  read_codes_t [Ranks-1:0] rank_codes;
  logic [Ranks*13-1:0] rank_edge;
  logic [Ranks*16-1:0] rank_eye;
  logic        update;
  logic [7:0]  update_addr;
  logic [31:0] update_data, update_mask;
  logic [Flags-1:0] flag_set;
  logic        flags_clear;

  taprill_regs u_regs (
    .clk_i,
    .rst_ni,
    .reg_req_i,
    .reg_we_i,
    .reg_addr_i,
    .reg_wdata_i,
    .reg_rdata_o,
    .update_i        (update),
    .update_addr_i   (update_addr),
    .update_data_i   (update_data),
    .update_mask_i   (update_mask),
    .control_o       (control),
    .mode_o          (mode),
    .tccd_o          (tccd),
    .guard_o         (guard),
    .raises_o        (raises),
    .step_timeout_o  (step_timeout),
    .read_timeout_o  (read_timeout),
    .vref_start_o    (vref_start),
    .vref_o          (vref_code_o),
    .trim_rise_o,
    .trim_fall_o,
    .gap_o           (gap),
    .cpt_o           (cpt),
    .hold_o          (hold),
    .mission_o       (mission),
    .mission_reads_o (mission_reads),
    .rank_codes_o    (rank_codes),
    .rank_edge_o     (rank_edge),
    .rank_eye_o      (rank_eye),
    .status_i        (status),
    .flag_set_i      (flag_set),
    .flags_clear_i   (flags_clear),
    .errors_i        (errors),
    .bits_i          (bits),
    .reads_done_i    (reads_done)
  );

  // read FIFO and pairing
  logic [15:0] burst;
  logic        burst_valid, pair_error;

  taprill_rdfifo u_rdfifo (
    .clk_i,
    .rst_ni,
    .frame_rst_i   (frame_rst_o),
    .cal_en_i      (cal_en_o),
    .rise_wclk_i,
    .rise_word_i,
    .rise_first_i,
    .fall_wclk_i,
    .fall_word_i,
    .fall_first_i,
    .burst_o       (burst),
    .burst_valid_o (burst_valid),
    .pair_error_o  (pair_error)
  );

  assign rdata_o       = burst;
  assign rdata_valid_o = burst_valid;

  // read commands
  logic          request_valid, request_ready, result_valid, stray;
  logic          frame_request, frame_done, count_clear, count;
  read_request_t request;
  read_result_t  result;

  taprill_command u_command (
    .clk_i,
    .rst_ni,
    .request_valid_i (request_valid),
    .request_i       (request),
    .request_ready_o (request_ready),
    .cpt_i           (cpt),
    .hold_margin_i   (hold),
    .read_timeout_i  (read_timeout),
    .frame_request_i (frame_request),
    .frame_done_o    (frame_done),
    .burst_i         (burst),
    .burst_valid_i   (burst_valid),
    .sample_i        (gate_sample),
    .stray_o         (stray),
    .result_valid_o  (result_valid),
    .result_o        (result),
    .count_clear_i   (count_clear),
    .count_i         (count),
    .errors_o        (errors),
    .bits_o          (bits),
    .rd_start_o,
    .rd_phase_o,
    .rd_rank_o,
    .coarse_o,
    .gate_code_o,
    .dqs_code_o,
    .first_code_o,
    .frame_rst_o
  );

  // training and mission control
  taprill_seq u_seq (
    .clk_i,
    .rst_ni,
    .control_i       (control),
    .mode_i          (mode),
    .tccd_i          (tccd),
    .guard_i         (guard),
    .raises_i        (raises),
    .step_timeout_i  (step_timeout),
    .vref_start_i    (vref_start),
    .gap_i           (gap),
    .cpt_i           (cpt),
    .mission_i       (mission),
    .mission_reads_i (mission_reads),
    .rank_codes_i    (rank_codes),
    .rank_edge_i     (rank_edge),
    .rank_eye_i      (rank_eye),
    .missing_i       (missing),
    .pair_error_i    (pair_error),
    .stray_i         (stray),
    .request_valid_o (request_valid),
    .request_o       (request),
    .request_ready_i (request_ready),
    .result_valid_i  (result_valid),
    .result_i        (result),
    .frame_request_o (frame_request),
    .frame_done_i    (frame_done),
    .update_o        (update),
    .update_addr_o   (update_addr),
    .update_data_o   (update_data),
    .update_mask_o   (update_mask),
    .status_o        (status),
    .flag_set_o      (flag_set),
    .flags_clear_o   (flags_clear),
    .count_clear_o   (count_clear),
    .count_o         (count),
    .reads_done_o    (reads_done),
    .cal_en_o,
    .gate_train_o,
    .odt_one_o,
    .train_done_o,
    .train_fail_o
  );

endmodule
