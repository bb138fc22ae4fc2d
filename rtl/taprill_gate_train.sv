// Gate training of one rank. With the gate latch held closed, a coarse sweep (fine codes 0 to
// 280 in strides of 28) and a fine sweep find the preamble's rising edge after 0.75 tCK of
// low, the same edge from the neighbouring slot gives cpt, and the gate is placed 0.4 tCK
// before the edge. In window mode the latch is open and the rank is read after the other rank
// and after itself at tCCD + 2, and the gate goes to the middle of the passing openings that
// come at least the latch's open latency before edge -2 after an idle bus.
module taprill_gate_train
  import taprill_pkg::*;
(
  input  logic          clk_i,
  input  logic          rst_ni,
  input  logic          start_i,
  input  logic          window_i,
  input  logic          abort_i,
  input  logic [1:0]    rank_i,
  input  logic [1:0]    partner_i,
  input  logic [4:0]    gap_i,
  input  logic [4:0]    same_rank_tck_i,
  input  logic [9:0]    cpt_i,
  output logic          done_o,
  output logic [Flags-1:0] flag_o,

  input  read_codes_t [Ranks-1:0] rank_codes_i,
  input  logic [Ranks*13-1:0] rank_edge_i,
  input  logic          missing_i,
  input  logic          pair_error_i,

  output logic          request_valid_o,
  output read_request_t request_o,
  input  logic          request_ready_i,
  input  logic          result_valid_i,
  // Each engine reads only its own fields of the shared result.
  /* verilator lint_off UNUSEDSIGNAL */
  input  read_result_t  result_i,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic          frame_request_o,
  input  logic          frame_done_i,

  output logic          update_o,
  output logic [7:0]    update_addr_o,
  output logic [31:0]   update_data_o,
  output logic [31:0]   update_mask_o
);

  typedef enum logic [4:0] {
    Idle, CoarseSweep, PickSlot, FineSweep, FineNext, IsolationStart, Isolation, IsolationCheck,
    Place, Divide, Write, ProbeSetup, ProbeReads, ProbeFrame, ProbeNext, WindowCheck, Fail
  } state_e;

  typedef enum logic [1:0] {FindEdge, FindCpt} find_e;

  localparam int unsigned ProbeReadCount = 5;

  state_e      state_q, return_q;
  find_e       find_q;
  logic [1:0]  rank_q, partner_q;
  logic [4:0]  gap_q, same_rank_q;
  logic        window_q;
  logic [Flags-1:0] fail_flag_q;

  // coarse sweep bookkeeping
  logic [3:0]  send_coarse_q, send_step_q;
  logic [7:0]  sent_q, received_q;
  logic [3:0]  first_high_q [16];

  // fine sweep in one slot
  logic [3:0]  sweep_slot_q;
  logic [8:0]  sweep_base_q;
  logic [3:0]  sweep_stride_q;
  logic [7:0]  sweep_count_q;
  logic        sweep_found_q;
  logic [7:0]  sweep_first_q;
  logic [8:0]  sweep_code;

  // edge and placement
  logic [3:0]  slot_q;
  logic [8:0]  edge_code_q;
  logic [9:0]  cpt_q;
  logic [12:0] edge_q;
  logic [12:0] position_q;
  logic [12:0] remainder_q;
  logic [3:0]  coarse_q;
  logic [1:0]  isolation_low_q;

  // window scan
  logic [12:0] scan_q, scan_end_q;
  logic [8:0]  scan_stride_q;
  logic        run_open_q, best_valid_q;
  logic [12:0] run_start_q, best_start_q, best_end_q;
  logic        probe_pass_q;
  logic [2:0]  write_step_q;

  // requests
  read_codes_t own_codes, partner_codes, probe_codes;
  logic        coarse_phase, fine_phase, isolation_phase, probe_phase;
  logic [12:0] isolation_offset;
  logic [3:0]  isolation_slot;
  logic [8:0]  isolation_code;

  assign own_codes     = rank_codes_i[rank_q];
  assign partner_codes = rank_codes_i[partner_q];
  assign sweep_code    = sweep_base_q + 9'(sweep_stride_q) * 9'(sent_q);

  assign coarse_phase    = state_q == CoarseSweep && sent_q < 8'(16 * GateStrideSteps);
  assign fine_phase      = state_q == FineSweep && sent_q < sweep_count_q;
  assign isolation_phase = state_q == Isolation && sent_q < 8'd3;
  assign probe_phase     = state_q == ProbeReads && sent_q < 8'(ProbeReadCount);

  // positions a quarter, a half and three quarters of a tCK before the edge
  always_comb begin
    isolation_offset   = 13'(cpt_q >> 2) * 13'(sent_q + 8'd1);
    if (13'(edge_code_q) >= isolation_offset) begin
      isolation_slot = slot_q;
      isolation_code = 9'(13'(edge_code_q) - isolation_offset);
    end else begin
      isolation_slot = slot_q - 4'd1;
      isolation_code = 9'(13'(edge_code_q) + 13'(cpt_q) - isolation_offset);
    end
  end

  always_comb begin
    probe_codes           = own_codes;
    probe_codes.coarse    = coarse_q;
    probe_codes.gate_code = 9'(remainder_q);
  end

  always_comb begin
    request_valid_o       = coarse_phase || fine_phase || isolation_phase || probe_phase;
    request_o.rank        = rank_q;
    request_o.codes       = own_codes;
    request_o.spacing_tck = 5'(GateSpacingTck);
    request_o.gate_only   = !window_q;
    request_o.tag         = 12'(sent_q);
    if (coarse_phase) begin
      request_o.codes.coarse    = send_coarse_q;
      request_o.codes.gate_code = 9'(GateStride) * 9'(send_step_q);
      request_o.tag             = {4'h0, send_coarse_q, send_step_q};
    end else if (fine_phase) begin
      request_o.codes.coarse    = sweep_slot_q;
      request_o.codes.gate_code = sweep_code;
    end else if (isolation_phase) begin
      request_o.codes.coarse    = isolation_slot;
      request_o.codes.gate_code = isolation_code;
    end else if (probe_phase) begin
      // partner after an idle bus, then the rank after the partner and after itself
      request_o.rank  = (sent_q == 8'd0 || sent_q == 8'd3) ? partner_q : rank_q;
      request_o.codes = (sent_q == 8'd0 || sent_q == 8'd3) ? partner_codes : probe_codes;
      if (sent_q == 8'd2) request_o.spacing_tck = same_rank_q;
      else if (sent_q != '0) request_o.spacing_tck = gap_q;
    end
  end

  // lowest coarse slot that saw DQS high
  logic       slot_found;
  logic [3:0] slot_first;

  always_comb begin
    slot_found = 1'b0;
    slot_first = '0;
    for (int c = 15; c >= 0; c--) begin
      if (first_high_q[c] != 4'hf) begin
        slot_found = 1'b1;
        slot_first = 4'(c);
      end
    end
  end

  logic [12:0] gate_early, open_allowance;
  assign open_allowance = 13'((23'(cpt_i) * 23'(GateOpenThirtySeconds)) >> 5);
  assign gate_early = 13'(cpt_q >> 2) + 13'(cpt_q >> 3) + 13'(cpt_q >> 5);

  logic accepted;
  assign accepted = request_valid_o && request_ready_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= Idle;
      return_q        <= Idle;
      find_q          <= FindEdge;
      rank_q          <= '0;
      partner_q       <= '0;
      gap_q           <= '0;
      same_rank_q     <= '0;
      window_q        <= 1'b0;
      fail_flag_q     <= '0;
      send_coarse_q   <= '0;
      send_step_q     <= '0;
      sent_q          <= '0;
      received_q      <= '0;
      for (int c = 0; c < 16; c++) first_high_q[c] <= 4'hf;
      sweep_slot_q    <= '0;
      sweep_base_q    <= '0;
      sweep_stride_q  <= '0;
      sweep_count_q   <= '0;
      sweep_found_q   <= 1'b0;
      sweep_first_q   <= '0;
      slot_q          <= '0;
      edge_code_q     <= '0;
      cpt_q           <= '0;
      edge_q          <= '0;
      position_q      <= '0;
      remainder_q     <= '0;
      coarse_q        <= '0;
      isolation_low_q <= '0;
      scan_q          <= '0;
      scan_end_q      <= '0;
      scan_stride_q   <= '0;
      run_open_q      <= 1'b0;
      best_valid_q    <= 1'b0;
      run_start_q     <= '0;
      best_start_q    <= '0;
      best_end_q      <= '0;
      probe_pass_q    <= 1'b0;
      write_step_q    <= '0;
      frame_request_o <= 1'b0;
      done_o          <= 1'b0;
      flag_o          <= '0;
      update_o        <= 1'b0;
      update_addr_o   <= '0;
      update_data_o   <= '0;
      update_mask_o   <= '0;
    end else begin
      done_o   <= 1'b0;
      flag_o   <= '0;
      update_o <= 1'b0;
      if (abort_i) begin
        state_q         <= Idle;
        frame_request_o <= 1'b0;
      end else begin
        case (state_q)
          Idle: begin
            if (start_i) begin
              rank_q     <= rank_i;
              partner_q  <= partner_i;
              gap_q      <= gap_i;
              same_rank_q <= same_rank_tck_i;
              window_q   <= window_i;
              sent_q     <= '0;
              received_q <= '0;
              if (window_i) begin
                // Scan from 1.5 tCK before the edge up to the latch's open latency before it.
                // The edge was found with reads after an idle bus, whose edge -2 comes about
                // 90 ps before the one after the other rank, so the late end holds for both.
                cpt_q         <= cpt_i;
                edge_q        <= rank_edge_i[rank_i*13 +: 13];
                scan_stride_q <= (cpt_i >> 5) == '0 ? 9'd1 : 9'(cpt_i >> 5);
                scan_q        <= rank_edge_i[rank_i*13 +: 13] > 13'(cpt_i) + 13'(cpt_i >> 1)
                                 ? rank_edge_i[rank_i*13 +: 13] - 13'(cpt_i) - 13'(cpt_i >> 1) : 13'd0;
                scan_end_q    <= rank_edge_i[rank_i*13 +: 13] > open_allowance
                                 ? rank_edge_i[rank_i*13 +: 13] - open_allowance : 13'd0;
                run_open_q    <= 1'b0;
                best_valid_q  <= 1'b0;
                best_start_q  <= '0;
                best_end_q    <= '0;
                state_q       <= ProbeSetup;
              end else begin
                send_coarse_q <= '0;
                send_step_q   <= '0;
                for (int c = 0; c < 16; c++) first_high_q[c] <= 4'hf;
                state_q       <= CoarseSweep;
              end
            end
          end

          // coarse sweep, every slot at fine codes 0, 28, ... 280
          CoarseSweep: begin
            if (accepted) begin
              sent_q <= sent_q + 8'd1;
              if (send_step_q == 4'(GateStrideSteps - 1)) begin
                send_step_q   <= '0;
                send_coarse_q <= send_coarse_q + 4'd1;
              end else begin
                send_step_q <= send_step_q + 4'd1;
              end
            end
            if (result_valid_i) begin
              received_q <= received_q + 8'd1;
              if (result_i.sample && first_high_q[result_i.tag[7:4]] == 4'hf)
                first_high_q[result_i.tag[7:4]] <= result_i.tag[3:0];
              if (received_q == 8'(16 * GateStrideSteps - 1)) state_q <= PickSlot;
            end
          end

          PickSlot: begin
            find_q         <= FindEdge;
            sweep_stride_q <= 4'd8;
            sweep_found_q  <= 1'b0;
            sent_q         <= '0;
            received_q     <= '0;
            if (!slot_found) begin
              fail_flag_q <= Flags'(1) << FlagGateEdge;
              state_q     <= Fail;
            end else if (first_high_q[slot_first] != '0) begin
              // edge inside this slot
              sweep_slot_q  <= slot_first;
              sweep_base_q   <= 9'(GateStride) * 9'(first_high_q[slot_first] - 4'd1);
              sweep_stride_q <= 4'd7;
              sweep_count_q  <= 8'(GateStride / 7 + 1);
              state_q       <= FineSweep;
            end else if (slot_first == '0) begin
              fail_flag_q <= Flags'(1) << FlagGateEdge;
              state_q     <= Fail;
            end else begin
              // A slot that is high from fine code 0 has its edge past the last sample of the slot before.
              sweep_slot_q  <= slot_first - 4'd1;
              sweep_base_q  <= 9'(GateSweepSpan);
              sweep_count_q <= 8'((GateCodeMax - GateSweepSpan) / 8 + 1);
              state_q       <= FineSweep;
            end
          end

          // first high sample of a sweep
          FineSweep: begin
            if (accepted) sent_q <= sent_q + 8'd1;
            if (result_valid_i) begin
              received_q <= received_q + 8'd1;
              if (result_i.sample && !sweep_found_q) begin
                sweep_found_q <= 1'b1;
                sweep_first_q <= received_q;
              end
              if (received_q == sweep_count_q - 8'd1) state_q <= FineNext;
            end
          end

          FineNext: begin
            sent_q        <= '0;
            received_q    <= '0;
            sweep_found_q <= 1'b0;
            if (!sweep_found_q || (sweep_stride_q != 4'd1 && sweep_first_q == '0)) begin
              fail_flag_q <= Flags'(1) << (find_q == FindEdge ? FlagGateEdge : FlagCpt);
              state_q     <= Fail;
            end else if (sweep_stride_q != 4'd1) begin
              // step back over the codes below the first high one
              sweep_base_q   <= sweep_base_q + 9'(sweep_stride_q) * 9'(sweep_first_q) - 9'(sweep_stride_q) + 9'd1;
              sweep_stride_q <= 4'd1;
              sweep_count_q  <= 8'(sweep_stride_q);
              state_q        <= FineSweep;
            end else if (find_q == FindEdge) begin
              slot_q         <= sweep_slot_q;
              edge_code_q    <= sweep_base_q + 9'(sweep_first_q);
              find_q         <= FindCpt;
              sweep_stride_q <= 4'd8;
              if (sweep_base_q + 9'(sweep_first_q) >= 9'(CptSlotSplit)) begin
                // same edge from the later slot
                if (sweep_slot_q == 4'(CoarseMax)) begin
                  fail_flag_q <= Flags'(1) << FlagCpt;
                  state_q     <= Fail;
                end else begin
                  sweep_slot_q  <= sweep_slot_q + 4'd1;
                  sweep_base_q  <= '0;
                  sweep_count_q <= 8'((sweep_base_q + 9'(sweep_first_q)) >> 3) + 8'd1;
                  state_q       <= FineSweep;
                end
              end else if (sweep_slot_q == '0) begin
                fail_flag_q <= Flags'(1) << FlagCpt;
                state_q     <= Fail;
              end else begin
                // same edge from the earlier slot, after a tCK of low
                sweep_slot_q  <= sweep_slot_q - 4'd1;
                sweep_base_q  <= sweep_base_q + 9'(sweep_first_q);
                sweep_count_q <= 8'((9'(GateCodeMax) - sweep_base_q - 9'(sweep_first_q)) >> 3) + 8'd1;
                state_q       <= FineSweep;
              end
            end else begin
              if (sweep_slot_q > slot_q) cpt_q <= 10'(edge_code_q) - 10'(sweep_base_q + 9'(sweep_first_q));
              else                       cpt_q <= 10'(sweep_base_q + 9'(sweep_first_q)) - 10'(edge_code_q);
              state_q <= IsolationStart;
            end
          end

          // three samples 0.25 to 0.75 tCK before the edge must all read low
          IsolationStart: begin
            edge_q          <= 13'(slot_q) * 13'(cpt_q) + 13'(edge_code_q);
            isolation_low_q <= '0;
            if (cpt_q < 10'd32 || cpt_q > 10'd300) begin
              fail_flag_q <= Flags'(1) << FlagCpt;
              state_q     <= Fail;
            end else if (slot_q == '0 && 13'(edge_code_q) < 13'(cpt_q >> 2) * 13'd3) begin
              fail_flag_q <= Flags'(1) << FlagGateIsolated;
              state_q     <= Fail;
            end else begin
              state_q <= Isolation;
            end
          end

          Isolation: begin
            if (accepted) sent_q <= sent_q + 8'd1;
            if (result_valid_i) begin
              received_q <= received_q + 8'd1;
              if (result_i.sample) isolation_low_q <= 2'd1;
              if (received_q == 8'd2) state_q <= IsolationCheck;
            end
          end

          IsolationCheck: begin
            if (isolation_low_q != '0) begin
              fail_flag_q <= Flags'(1) << FlagGateIsolated;
              state_q     <= Fail;
            end else if (edge_q < gate_early) begin
              fail_flag_q <= Flags'(1) << FlagCoarseRange;
              state_q     <= Fail;
            end else begin
              position_q  <= edge_q - gate_early;
              remainder_q <= edge_q - gate_early;
              coarse_q    <= '0;
              return_q    <= Write;
              write_step_q <= '0;
              state_q     <= Divide;
            end
          end

          // position to coarse slot and fine code
          Divide: begin
            if (remainder_q >= 13'(cpt_q) && coarse_q != 4'(CoarseMax)) begin
              remainder_q <= remainder_q - 13'(cpt_q);
              coarse_q    <= coarse_q + 4'd1;
            end else if (remainder_q > 13'(GateCodeMax)) begin
              fail_flag_q <= Flags'(1) << FlagCoarseRange;
              state_q     <= Fail;
            end else begin
              state_q <= return_q;
            end
          end

          Write: begin
            write_step_q <= write_step_q + 3'd1;
            update_o     <= 1'b1;
            case (write_step_q)
              3'd0: begin
                update_addr_o <= RegRankGate + 8'(rank_q);
                update_data_o <= {15'h0, 9'(remainder_q), 4'h0, coarse_q};
                update_mask_o <= 32'h0001_ff0f;
              end
              3'd1: begin
                update_addr_o <= RegRankWindow + 8'(rank_q);
                update_data_o <= window_q ? {3'h0, best_end_q - best_start_q, 3'h0, position_q}
                                          : {19'h0, position_q};
                update_mask_o <= window_q ? 32'h1fff_1fff : 32'h0000_1fff;
              end
              3'd2: begin
                update_addr_o <= RegRankEdge + 8'(rank_q);
                update_data_o <= {6'h0, cpt_q, 3'h0, edge_q};
                update_mask_o <= window_q ? 32'h0 : 32'h03ff_1fff;
              end
              default: begin
                update_addr_o <= RegCpt;
                update_data_o <= {22'h0, cpt_q};
                update_mask_o <= window_q ? 32'h0 : 32'h0000_03ff;
                done_o        <= 1'b1;
                state_q       <= Idle;
              end
            endcase
          end

          // window scan, five reads a position
          ProbeSetup: begin
            remainder_q  <= scan_q;
            coarse_q     <= '0;
            sent_q       <= '0;
            received_q   <= '0;
            probe_pass_q <= 1'b1;
            return_q     <= ProbeReads;
            state_q      <= Divide;
          end

          ProbeReads: begin
            if (accepted) sent_q <= sent_q + 8'd1;
            if (missing_i || pair_error_i) probe_pass_q <= 1'b0;
            if (result_valid_i) begin
              received_q <= received_q + 8'd1;
              // bit 0 waits for the first-edge trim
              if (result_i.lost || result_i.error_bits[15:1] != '0) probe_pass_q <= 1'b0;
              if (received_q == 8'(ProbeReadCount - 1)) state_q <= ProbeFrame;
            end
          end

          ProbeFrame: begin
            if (probe_pass_q && !missing_i) begin
              state_q <= ProbeNext;
            end else begin
              frame_request_o <= 1'b1;
              if (frame_done_i) begin
                frame_request_o <= 1'b0;
                probe_pass_q    <= 1'b0;
                state_q         <= ProbeNext;
              end
            end
          end

          ProbeNext: begin
            if (probe_pass_q) begin
              if (!run_open_q) begin
                run_open_q  <= 1'b1;
                run_start_q <= scan_q;
              end
              if (!best_valid_q || (scan_q - (run_open_q ? run_start_q : scan_q)) > (best_end_q - best_start_q)) begin
                best_valid_q <= 1'b1;
                best_start_q <= run_open_q ? run_start_q : scan_q;
                best_end_q   <= scan_q;
              end
            end else begin
              run_open_q <= 1'b0;
            end
            if (scan_q + 13'(scan_stride_q) > scan_end_q) begin
              state_q <= WindowCheck;
            end else begin
              scan_q  <= scan_q + 13'(scan_stride_q);
              state_q <= ProbeSetup;
            end
          end

          // a window under 0.1 tCK is no window
          WindowCheck: begin
            if (!best_valid_q || 13'd10 * (best_end_q - best_start_q) < 13'(cpt_q)) begin
              fail_flag_q <= Flags'(1) << FlagWindow;
              state_q     <= Fail;
            end else begin
              state_q <= Place;
            end
          end

          Place: begin
            position_q   <= (best_start_q + best_end_q) >> 1;
            remainder_q  <= (best_start_q + best_end_q) >> 1;
            coarse_q     <= '0;
            return_q     <= Write;
            write_step_q <= '0;
            state_q      <= Divide;
          end

          Fail: begin
            flag_o          <= fail_flag_q;
            frame_request_o <= 1'b0;
            state_q         <= Idle;
          end

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
