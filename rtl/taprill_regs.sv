// Register file with the configuration, the trained codes (read back and writable), status and counters.
// Training writes its results through the update port, which wins over a bus write in the
// same cycle. Read data appears the cycle after reg_req_i.
module taprill_regs
  import taprill_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        reg_req_i,
  input  logic        reg_we_i,
  input  logic [7:0]  reg_addr_i,
  input  logic [31:0] reg_wdata_i,
  output logic [31:0] reg_rdata_o,

  input  logic        update_i,
  input  logic [7:0]  update_addr_i,
  input  logic [31:0] update_data_i,
  input  logic [31:0] update_mask_i,

  output logic [4:0]  control_o,
  output logic [2:0]  mode_o,
  output logic [3:0]  tccd_o,
  output logic [3:0]  guard_o,
  output logic [1:0]  raises_o,
  output logic [31:0] step_timeout_o,
  output logic [13:0] read_timeout_o,
  output logic [35:0] vref_start_o,
  output logic [5:0]  vref_o,
  output logic [5:0]  trim_rise_o,
  output logic [5:0]  trim_fall_o,
  output logic [4:0]  gap_o,
  output logic [9:0]  cpt_o,
  output logic [3:0]  hold_o,
  output logic [9:0]  mission_o,
  output logic [31:0] mission_reads_o,
  output read_codes_t [Ranks-1:0] rank_codes_o,
  output logic [Ranks*13-1:0] rank_edge_o,
  output logic [Ranks*16-1:0] rank_eye_o,

  input  logic [31:0] status_i,
  input  logic [Flags-1:0] flag_set_i,
  input  logic        flags_clear_i,
  input  logic [31:0] errors_i,
  input  logic [31:0] bits_i,
  input  logic [31:0] reads_done_i
);

  localparam int unsigned Words = 64;

  function automatic logic [31:0] reset_value(input logic [5:0] address);
    case (8'(address))
      RegConfig:      reset_value = {16'h0000, 2'b00, 2'd3, 4'd1, 4'd8, 1'b0, 3'(Mode2D1R1R)};
      RegStepTimeout: reset_value = 32'd40000;
      RegReadTimeout: reset_value = 32'd64;
      RegVrefStartA:  reset_value = {2'b00, 6'd39, 2'b00, 6'd39, 2'b00, 6'd39, 2'b00, 6'd18};
      RegVrefStartB:  reset_value = {16'h0000, 2'b00, 6'd39, 2'b00, 6'd39};
      RegVref:        reset_value = 32'd39;
      RegGap:         reset_value = 32'd10;
      RegHold:        reset_value = 32'd3;
      RegMissionReads: reset_value = 32'd1000;
      RegMission:     reset_value = {28'h0, 2'd1, 2'd0};
      default:        reset_value = '0;
    endcase
  endfunction

  function automatic logic [31:0] bus_mask(input logic [7:0] address);
    bus_mask = '0;
    case (address)
      RegConfig:       bus_mask = 32'h0000_3ff7;
      RegStepTimeout:  bus_mask = 32'hffff_ffff;
      RegReadTimeout:  bus_mask = 32'h0000_3fff;
      RegVrefStartA:   bus_mask = 32'h3f3f_3f3f;
      RegVrefStartB:   bus_mask = 32'h0000_3f3f;
      RegVref:         bus_mask = 32'h0000_003f;
      RegTrim:         bus_mask = 32'h0000_3f3f;
      RegGap:          bus_mask = 32'h000f_0f1f;
      RegCpt:          bus_mask = 32'h1fff_03ff;
      RegHold:         bus_mask = 32'h0000_000f;
      RegMission:      bus_mask = 32'h0000_1f1f;
      RegMissionReads: bus_mask = 32'hffff_ffff;
      default: begin
        if (address[7:2] == RegRankGate[7:2])   bus_mask = 32'h00f1_ff0f;
        if (address[7:2] == RegRankStrobe[7:2]) bus_mask = 32'h0000_0fff;
      end
    endcase
  endfunction

  // Only these bits have flops. The read-only fields are written by training alone.
  function automatic logic [31:0] stored_mask(input logic [7:0] address);
    stored_mask = bus_mask(address);
    case (address[7:2])
      RegRankWindow[7:2]: stored_mask = 32'h1fff_1fff;
      RegRankEye[7:2]:    stored_mask = 32'h3f3f_ffff;
      RegRankEdge[7:2]:   stored_mask = 32'h03ff_1fff;
      RegRankFirst[7:2]:  stored_mask = 32'h1f1f_1f1f;
      default: ;
    endcase
  endfunction

  function automatic int unsigned ones(input logic [31:0] value);
    ones = 0;
    for (int i = 0; i < 32; i++) ones += 32'(value[i]);
  endfunction

  // Moves the bits under the mask to the low end of the result (a word to its stored field),
  // or the other way round (a stored field to its word).
  function automatic logic [31:0] repack(input logic [31:0] value, input logic [31:0] mask,
                                         input logic to_field);
    int unsigned position;
    repack = '0;
    position = 0;
    for (int i = 0; i < 32; i++) begin
      if (mask[i]) begin
        if (to_field) repack[position] = value[i];
        else          repack[i] = value[position];
        position++;
      end
    end
  endfunction

  // storage
  logic [Words-1:0][31:0] word;
  logic                   bus_write;

  assign bus_write = reg_req_i && reg_we_i && reg_addr_i < 8'(Words);

  for (genvar w = 0; w < Words; w++) begin : g_word
    localparam logic [31:0] Stored = stored_mask(8'(w));
    localparam logic [31:0] Bus = bus_mask(8'(w));
    localparam int unsigned Width = ones(Stored);

    if (Width == 0) begin : g_empty
      assign word[w] = '0;
    end else begin : g_stored
      logic [Width-1:0] field_q;

      always_ff @(posedge clk_i or negedge rst_ni) begin
        if (!rst_ni) begin
          field_q <= Width'(repack(reset_value(6'(w)), Stored, 1'b1));
        end else if (update_i && update_addr_i == 8'(w)) begin
          field_q <= Width'(repack((word[w] & ~update_mask_i) | (update_data_i & update_mask_i), Stored, 1'b1));
        end else if (bus_write && reg_addr_i == 8'(w)) begin
          field_q <= Width'(repack((word[w] & ~Bus) | (reg_wdata_i & Bus), Stored, 1'b1));
        end
      end

      assign word[w] = repack(32'(field_q), Stored, 1'b0);
    end
  end

  // commands
  assign control_o = (reg_req_i && reg_we_i && reg_addr_i == RegControl) ? reg_wdata_i[4:0] : '0;

  // flags
  logic [Flags-1:0] flags_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)            flags_q <= '0;
    else if (flags_clear_i) flags_q <= flag_set_i;
    else                    flags_q <= flags_q | flag_set_i;
  end

  // read back
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      reg_rdata_o <= '0;
    end else if (reg_req_i && !reg_we_i) begin
      case (reg_addr_i)
        RegId:        reg_rdata_o <= IdValue;
        RegControl:   reg_rdata_o <= '0;
        RegStatus:    reg_rdata_o <= status_i;
        RegFlags:     reg_rdata_o <= 32'(flags_q);
        RegErrors:    reg_rdata_o <= errors_i;
        RegBits:      reg_rdata_o <= bits_i;
        RegReadsDone: reg_rdata_o <= reads_done_i;
        default:      reg_rdata_o <= reg_addr_i < 8'(Words) ? word[reg_addr_i[5:0]] : '0;
      endcase
    end
  end

  // fields to the logic
  assign mode_o          = word[RegConfig[5:0]][2:0];
  assign tccd_o          = word[RegConfig[5:0]][7:4];
  assign guard_o         = word[RegConfig[5:0]][11:8];
  assign raises_o        = word[RegConfig[5:0]][13:12];
  assign step_timeout_o  = word[RegStepTimeout[5:0]];
  assign read_timeout_o  = word[RegReadTimeout[5:0]][13:0];
  assign vref_start_o    = {word[RegVrefStartB[5:0]][13:8], word[RegVrefStartB[5:0]][5:0],
                            word[RegVrefStartA[5:0]][29:24], word[RegVrefStartA[5:0]][21:16],
                            word[RegVrefStartA[5:0]][13:8], word[RegVrefStartA[5:0]][5:0]};
  assign vref_o          = word[RegVref[5:0]][5:0];
  assign trim_rise_o     = word[RegTrim[5:0]][5:0];
  assign trim_fall_o     = word[RegTrim[5:0]][13:8];
  assign gap_o           = word[RegGap[5:0]][4:0];
  assign cpt_o           = word[RegCpt[5:0]][9:0];
  assign hold_o          = word[RegHold[5:0]][3:0];
  assign mission_o       = {word[RegMission[5:0]][12:8], word[RegMission[5:0]][4:0]};
  assign mission_reads_o = word[RegMissionReads[5:0]];

  for (genvar r = 0; r < Ranks; r++) begin : g_rank
    assign rank_codes_o[r].coarse     = word[RegRankGate[5:0] + 6'(r)][3:0];
    assign rank_codes_o[r].gate_code  = word[RegRankGate[5:0] + 6'(r)][16:8];
    assign rank_codes_o[r].dqs_code   = word[RegRankStrobe[5:0] + 6'(r)][7:0];
    assign rank_codes_o[r].first_code = word[RegRankStrobe[5:0] + 6'(r)][11:8];
    assign rank_edge_o[r*13 +: 13]    = word[RegRankEdge[5:0] + 6'(r)][12:0];
    assign rank_eye_o[r*16 +: 16]     = word[RegRankEye[5:0] + 6'(r)][15:0];
  end

endmodule
