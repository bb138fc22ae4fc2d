// Slicer offset calibration. With cal_en on, the CTLE input sits at vref and clk800 clocks
// the strobe path, so each read returns eight decisions of the rise slicer (even bits) and
// eight of the fall slicer (odd bits). Both slicers are trimmed together, the decision d0 at
// code 0 setting the sign and a successive approximation then keeping each magnitude bit
// whose decision is still d0. A slicer that keeps d0 at full magnitude is flagged and left there.
module taprill_offset_cal
  import taprill_pkg::*;
(
  input  logic          clk_i,
  input  logic          rst_ni,
  input  logic          start_i,
  input  logic          abort_i,
  output logic          done_o,
  output logic [Flags-1:0] flag_o,

  input  read_codes_t   codes_i,
  output logic          request_valid_o,
  output read_request_t request_o,
  input  logic          request_ready_i,
  input  logic          result_valid_i,
  // Each engine reads only its own fields of the shared result.
  /* verilator lint_off UNUSEDSIGNAL */
  input  read_result_t  result_i,
  /* verilator lint_on UNUSEDSIGNAL */

  output logic          update_o,
  output logic [7:0]    update_addr_o,
  output logic [31:0]   update_data_o,
  output logic [31:0]   update_mask_o
);

  localparam int unsigned SettleCycles = 4;

  typedef enum logic [2:0] {Idle, Apply, Settle, Collect, Decide, Finish} state_e;

  state_e     state_q;
  logic [2:0] round_q;        // code 0, then magnitude bits 4 to 0
  logic [3:0] sent_q, received_q;
  logic [2:0] settle_q;
  logic [6:0] ones_rise_q, ones_fall_q;
  logic       first_rise_q, first_fall_q;      // d0 of each slicer
  logic [4:0] magnitude_rise_q, magnitude_fall_q;
  logic [4:0] trial_bit;
  logic       decision_rise, decision_fall;
  logic [3:0] even_ones, odd_ones;

  assign trial_bit     = (round_q == 3'd0) ? 5'd0 : 5'(5'd1 << (3'd5 - round_q));
  assign decision_rise = ones_rise_q >= 7'(CalMajority);
  assign decision_fall = ones_fall_q >= 7'(CalMajority);

  logic [15:0] decisions;

  assign decisions = result_i.data;

  always_comb begin
    even_ones = '0;
    odd_ones  = '0;
    for (int i = 0; i < 8; i++) begin
      even_ones = even_ones + 4'(decisions[2 * i]);
      odd_ones  = odd_ones + 4'(decisions[2 * i + 1]);
    end
  end

  // reads
  assign request_valid_o        = state_q == Collect && sent_q < 4'(CalReadsPerStep);
  assign request_o.rank         = 2'd0;
  assign request_o.codes        = codes_i;
  assign request_o.spacing_tck  = 5'(DqsSpacingTck);
  assign request_o.gate_only    = 1'b0;
  assign request_o.tag          = 12'(sent_q);

  // trim codes of this round, sign-magnitude
  logic [5:0] code_rise, code_fall;

  assign code_rise = (round_q == 3'd0) ? 6'd0 : {first_rise_q, magnitude_rise_q | trial_bit};
  assign code_fall = (round_q == 3'd0) ? 6'd0 : {first_fall_q, magnitude_fall_q | trial_bit};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= Idle;
      round_q          <= '0;
      sent_q           <= '0;
      received_q       <= '0;
      settle_q         <= '0;
      ones_rise_q      <= '0;
      ones_fall_q      <= '0;
      first_rise_q     <= 1'b0;
      first_fall_q     <= 1'b0;
      magnitude_rise_q <= '0;
      magnitude_fall_q <= '0;
      done_o           <= 1'b0;
      flag_o           <= '0;
      update_o         <= 1'b0;
      update_addr_o    <= '0;
      update_data_o    <= '0;
      update_mask_o    <= '0;
    end else begin
      done_o   <= 1'b0;
      flag_o   <= '0;
      update_o <= 1'b0;
      if (abort_i) begin
        state_q <= Idle;
      end else begin
        case (state_q)
          Idle: begin
            if (start_i) begin
              round_q          <= '0;
              magnitude_rise_q <= '0;
              magnitude_fall_q <= '0;
              state_q          <= Apply;
            end
          end

          Apply: begin
            update_o      <= 1'b1;
            update_addr_o <= RegTrim;
            update_data_o <= {18'h0, code_fall, 2'b00, code_rise};
            update_mask_o <= 32'h0000_3f3f;
            settle_q      <= '0;
            state_q       <= Settle;
          end

          Settle: begin
            settle_q <= settle_q + 3'd1;
            if (settle_q == 3'(SettleCycles)) begin
              sent_q      <= '0;
              received_q  <= '0;
              ones_rise_q <= '0;
              ones_fall_q <= '0;
              state_q     <= Collect;
            end
          end

          Collect: begin
            if (request_valid_o && request_ready_i) sent_q <= sent_q + 4'd1;
            if (result_valid_i) begin
              if (result_i.lost) begin
                flag_o[FlagReadTimeout] <= 1'b1;
                state_q                 <= Idle;
              end
              received_q  <= received_q + 4'd1;
              ones_rise_q <= ones_rise_q + 7'(even_ones);
              ones_fall_q <= ones_fall_q + 7'(odd_ones);
              if (received_q == 4'(CalReadsPerStep - 1) && !result_i.lost) state_q <= Decide;
            end
          end

          Decide: begin
            if (round_q == 3'd0) begin
              // sign towards the side that turns d0 over (sign bit high moves the threshold up)
              first_rise_q <= decision_rise;
              first_fall_q <= decision_fall;
            end else begin
              if (decision_rise == first_rise_q) magnitude_rise_q <= magnitude_rise_q | trial_bit;
              if (decision_fall == first_fall_q) magnitude_fall_q <= magnitude_fall_q | trial_bit;
            end
            if (round_q == 3'd5) begin
              state_q <= Finish;
            end else begin
              round_q <= round_q + 3'd1;
              state_q <= Apply;
            end
          end

          Finish: begin
            update_o      <= 1'b1;
            update_addr_o <= RegTrim;
            update_data_o <= {18'h0, first_fall_q, magnitude_fall_q, 2'b00, first_rise_q, magnitude_rise_q};
            update_mask_o <= 32'h0000_3f3f;
            flag_o[FlagTrimRise] <= magnitude_rise_q == 5'(TrimMagnitudeMax);
            flag_o[FlagTrimFall] <= magnitude_fall_q == 5'(TrimMagnitudeMax);
            done_o  <= 1'b1;
            state_q <= Idle;
          end

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
