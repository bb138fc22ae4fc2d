// Training sequence and mission control. Training runs offset calibration, gate training
// per rank, DQS training per rank, VREF, DQS training again, then the rank gap, each rank's
// gate window, the first-edge trim and a verify pass that raises the guard by one tCK up to
// the configured number of times. Every step has a cycle time-out, frame_rst is applied
// between steps, and the first flag ends the sequence with train_fail.
module taprill_seq
  import taprill_pkg::*;
(
  input  logic          clk_i,
  input  logic          rst_ni,

  input  logic [4:0]    control_i,
  input  logic [2:0]    mode_i,
  input  logic [3:0]    tccd_i,
  input  logic [3:0]    guard_i,
  input  logic [1:0]    raises_i,
  input  logic [31:0]   step_timeout_i,
  input  logic [35:0]   vref_start_i,
  input  logic [4:0]    gap_i,
  input  logic [9:0]    cpt_i,
  input  logic [9:0]    mission_i,
  input  logic [31:0]   mission_reads_i,
  input  read_codes_t [Ranks-1:0] rank_codes_i,
  input  logic [Ranks*13-1:0] rank_edge_i,
  input  logic [Ranks*16-1:0] rank_eye_i,

  input  logic          missing_i,
  input  logic          pair_error_i,
  input  logic          stray_i,

  output logic          request_valid_o,
  output read_request_t request_o,
  input  logic          request_ready_i,
  input  logic          result_valid_i,
  input  read_result_t  result_i,
  output logic          frame_request_o,
  input  logic          frame_done_i,

  output logic          update_o,
  output logic [7:0]    update_addr_o,
  output logic [31:0]   update_data_o,
  output logic [31:0]   update_mask_o,

  output logic [31:0]   status_o,
  output logic [Flags-1:0] flag_set_o,
  output logic          flags_clear_o,
  output logic          count_clear_o,
  output logic          count_o,
  output logic [31:0]   reads_done_o,

  output logic          cal_en_o,
  output logic          gate_train_o,
  output logic          odt_one_o,
  output logic          train_done_o,
  output logic          train_fail_o
);

  typedef enum logic [4:0] {
    Idle, Start, Offset, Gate, Dqs, Vref, DqsAgain, Gap, Window, First, Verify, Raise,
    Compress, Frame, Done, Failed, Mission, MissionFrame
  } state_e;

  state_e      state_q, after_frame_q;
  logic        engine_started_q;
  logic [1:0]  rank_q;
  logic [3:0]  raised_q;
  logic [31:0] step_count_q;
  logic        done_q, fail_q;
  step_e       flag_step_q;
  logic [1:0]  flag_rank_q;
  logic        flagged_q;

  // configuration
  mode_e       mode;
  logic [2:0]  ranks;
  logic [1:0]  last_rank, partner;
  logic [3:0]  tccd, guard;
  logic [1:0]  raises;
  logic [4:0]  same_rank_tck;
  logic [5:0]  vref_start;

  assign mode          = mode_e'(mode_i);
  assign tccd          = tccd_i;
  assign guard         = guard_i;
  assign raises        = raises_i;
  assign same_rank_tck = 5'(tccd) + 5'(SameRankMinTck);

  always_comb begin
    case (mode)
      Mode1D1R:                ranks = 3'd1;
      Mode1D2R, Mode2D1R1R:    ranks = 3'd2;
      Mode2D1R2R, Mode2D2R1R:  ranks = 3'd3;
      default:                 ranks = 3'd4;
    endcase
    vref_start = mode_i > 3'd5 ? vref_start_i[5:0] : vref_start_i[6 * 32'(mode_i) +: 6];
  end

  assign last_rank = 2'(ranks - 3'd1);
  assign partner   = ranks == 3'd1 ? 2'd0 : (rank_q == 2'd0 ? last_rank : 2'd0);

  // Window probes follow the other rank whose edge -2 comes last, because its latch closes
  // last. With three or four ranks taking turns this need not be the first or last rank.
  logic [1:0]  latest;
  logic [12:0] latest_edge;

  always_comb begin
    latest      = partner;
    latest_edge = '0;
    for (int r = 0; r < Ranks; r++) begin
      if (3'(r) < ranks && 2'(r) != rank_q && rank_edge_i[r*13 +: 13] >= latest_edge) begin
        latest      = 2'(r);
        latest_edge = rank_edge_i[r*13 +: 13];
      end
    end
  end

  // Before the window step each gate sits 0.4 tCK before its edge -2, which a read of the same
  // rank under 10 tCK earlier may not have cleared, so those steps read no closer than that.
  logic [4:0] early_spacing;

  assign early_spacing = same_rank_tck > 5'(DqsSpacingTck) ? same_rank_tck : 5'(DqsSpacingTck);
  assign odt_one_o = mode == Mode1D1R;

  // engines
  logic start_offset, start_gate, start_window, start_dqs, start_first, start_vref;
  logic start_r2r, start_mission;
  logic [1:0] r2r_operation;
  logic done_offset, done_gate, done_dqs, done_vref, done_r2r, pass_r2r;
  logic [Flags-1:0] flag_offset, flag_gate, flag_dqs, flag_vref, flag_r2r, flag_mission;
  logic abort;
  logic valid_offset, valid_gate, valid_dqs, valid_vref, valid_r2r, valid_mission;
  read_request_t request_offset, request_gate, request_dqs, request_vref, request_r2r, request_mission;
  logic update_offset, update_gate, update_dqs, update_vref, update_r2r;
  logic [7:0]  address_offset, address_gate, address_dqs, address_vref, address_r2r;
  logic [31:0] data_offset, data_gate, data_dqs, data_vref, data_r2r;
  logic [31:0] mask_offset, mask_gate, mask_dqs, mask_vref, mask_r2r;
  logic frame_gate;
  logic mission_busy, mission_stopped, mission_resume;

  assign start_offset  = state_q == Offset && !engine_started_q;
  assign start_gate    = (state_q == Gate || state_q == Window) && !engine_started_q;
  assign start_window  = state_q == Window;
  assign start_dqs     = (state_q == Dqs || state_q == DqsAgain || state_q == First) && !engine_started_q;
  assign start_first   = state_q == First;
  assign start_vref    = state_q == Vref && !engine_started_q;
  assign start_r2r     = (state_q == Gap || state_q == Verify || state_q == Compress) && !engine_started_q;
  assign r2r_operation = state_q == Gap ? 2'd0 : (state_q == Verify ? 2'd1 : 2'd2);
  assign start_mission = state_q == Mission && !engine_started_q;

  taprill_offset_cal u_offset_cal (
    .clk_i, .rst_ni,
    .start_i         (start_offset),
    .abort_i         (abort),
    .done_o          (done_offset),
    .flag_o          (flag_offset),
    .codes_i         (rank_codes_i[0]),
    .request_valid_o (valid_offset),
    .request_o       (request_offset),
    .request_ready_i (request_ready_i),
    .result_valid_i,
    .result_i,
    .update_o        (update_offset),
    .update_addr_o   (address_offset),
    .update_data_o   (data_offset),
    .update_mask_o   (mask_offset)
  );

  taprill_gate_train u_gate_train (
    .clk_i, .rst_ni,
    .start_i         (start_gate),
    .window_i        (start_window),
    .abort_i         (abort),
    .rank_i          (rank_q),
    .partner_i       (state_q == Window ? latest : partner),
    .gap_i           (gap_i),
    .same_rank_tck_i (same_rank_tck),
    .cpt_i           (cpt_i),
    .done_o          (done_gate),
    .flag_o          (flag_gate),
    .rank_codes_i,
    .rank_edge_i,
    .missing_i,
    .pair_error_i    (pair_error_i || stray_i),
    .request_valid_o (valid_gate),
    .request_o       (request_gate),
    .request_ready_i (request_ready_i),
    .result_valid_i,
    .result_i,
    .frame_request_o (frame_gate),
    .frame_done_i,
    .update_o        (update_gate),
    .update_addr_o   (address_gate),
    .update_data_o   (data_gate),
    .update_mask_o   (mask_gate)
  );

  taprill_dqs_train u_dqs_train (
    .clk_i, .rst_ni,
    .start_i         (start_dqs),
    .first_edge_i    (start_first),
    .abort_i         (abort),
    .rank_i          (rank_q),
    .partner_i       (partner),
    .gap_i           (gap_i),
    .same_rank_tck_i (state_q == First ? same_rank_tck : early_spacing),
    .done_o          (done_dqs),
    .flag_o          (flag_dqs),
    .rank_codes_i,
    .rank_eye_i,
    .missing_i,
    .pair_error_i,
    .request_valid_o (valid_dqs),
    .request_o       (request_dqs),
    .request_ready_i (request_ready_i),
    .result_valid_i,
    .result_i,
    .update_o        (update_dqs),
    .update_addr_o   (address_dqs),
    .update_data_o   (data_dqs),
    .update_mask_o   (mask_dqs)
  );

  taprill_vref_train u_vref_train (
    .clk_i, .rst_ni,
    .start_i         (start_vref),
    .abort_i         (abort),
    .ranks_i         (ranks),
    .start_code_i    (vref_start),
    .same_rank_tck_i (early_spacing),
    .done_o          (done_vref),
    .flag_o          (flag_vref),
    .rank_codes_i,
    .request_valid_o (valid_vref),
    .request_o       (request_vref),
    .request_ready_i (request_ready_i),
    .result_valid_i,
    .result_i,
    .update_o        (update_vref),
    .update_addr_o   (address_vref),
    .update_data_o   (data_vref),
    .update_mask_o   (mask_vref)
  );

  taprill_r2r u_r2r (
    .clk_i, .rst_ni,
    .start_i         (start_r2r),
    .operation_i     (r2r_operation),
    .abort_i         (abort),
    .ranks_i         (ranks),
    .tccd_i          (tccd),
    .guard_i         (guard),
    .raised_i        (raised_q),
    .cpt_i           (cpt_i),
    .gap_i           (gap_i),
    .done_o          (done_r2r),
    .pass_o          (pass_r2r),
    .flag_o          (flag_r2r),
    .rank_codes_i,
    .rank_edge_i,
    .missing_i,
    .pair_error_i    (pair_error_i || stray_i),
    .request_valid_o (valid_r2r),
    .request_o       (request_r2r),
    .request_ready_i (request_ready_i),
    .result_valid_i,
    .result_i,
    .update_o        (update_r2r),
    .update_addr_o   (address_r2r),
    .update_data_o   (data_r2r),
    .update_mask_o   (mask_r2r)
  );

  taprill_mission u_mission (
    .clk_i, .rst_ni,
    .start_i         (start_mission),
    .stop_i          (control_i[ControlStop]),
    .resume_i        (mission_resume),
    .ranks_i         (ranks),
    .rank_a_i        (mission_i[1:0]),
    .rank_b_i        (mission_i[3:2]),
    .every_rank_i    (mission_i[4]),
    .gap_override_i  (mission_i[9:5]),
    .reads_i         (mission_reads_i),
    .gap_i           (gap_i),
    .same_rank_tck_i (same_rank_tck),
    .busy_o          (mission_busy),
    .stopped_o       (mission_stopped),
    .flag_o          (flag_mission),
    .rank_codes_i,
    .missing_i,
    .pair_error_i,
    .request_valid_o (valid_mission),
    .request_o       (request_mission),
    .request_ready_i (request_ready_i),
    .result_valid_i,
    .count_clear_o,
    .count_o,
    .reads_done_o
  );

  // one engine is active at a time
  always_comb begin
    request_valid_o = 1'b1;
    if (valid_offset)       request_o = request_offset;
    else if (valid_gate)    request_o = request_gate;
    else if (valid_dqs)     request_o = request_dqs;
    else if (valid_vref)    request_o = request_vref;
    else if (valid_r2r)     request_o = request_r2r;
    else if (valid_mission) request_o = request_mission;
    else begin
      request_valid_o = 1'b0;
      request_o       = request_mission;
    end
  end

  logic        update_start_q;
  logic [5:0]  update_vref_q;

  always_comb begin
    update_o      = 1'b1;
    update_addr_o = address_r2r;
    update_data_o = data_r2r;
    update_mask_o = mask_r2r;
    if (update_start_q) begin
      update_addr_o = RegVref;
      update_data_o = {26'h0, update_vref_q};
      update_mask_o = 32'h0000_003f;
    end else if (update_offset) begin
      update_addr_o = address_offset;
      update_data_o = data_offset;
      update_mask_o = mask_offset;
    end else if (update_gate) begin
      update_addr_o = address_gate;
      update_data_o = data_gate;
      update_mask_o = mask_gate;
    end else if (update_dqs) begin
      update_addr_o = address_dqs;
      update_data_o = data_dqs;
      update_mask_o = mask_dqs;
    end else if (update_vref) begin
      update_addr_o = address_vref;
      update_data_o = data_vref;
      update_mask_o = mask_vref;
    end else if (!update_r2r) begin
      update_o = 1'b0;
    end
  end

  // flags of this cycle
  logic [Flags-1:0] flags_now;
  step_e            step;

  logic training;
  logic             timed_out;
  logic             calibration_q;

  assign training  = !(state_q == Idle || state_q == Done || state_q == Failed || state_q == Start
                       || state_q == Mission || state_q == MissionFrame);
  assign timed_out = training && step_count_q >= step_timeout_i;

  always_comb begin
    flags_now = flag_offset | flag_gate | flag_dqs | flag_vref | flag_r2r | flag_mission;
    if (timed_out) flags_now[FlagStepTimeout] = 1'b1;
    // Window probes and verify may meet a late burst from a failing read, which only fails them.
    // With cal_en on, clk800 makes words whether a read is outstanding or not, and they keep
    // coming for the line's latency after it falls, so bursts are not stray until the next frame_rst.
    if (stray_i && training && !calibration_q && state_q != Window && state_q != Verify)
      flags_now[FlagReadTimeout] = 1'b1;
    if (state_q == Raise && raised_q == 4'(raises)) flags_now[FlagVerify] = 1'b1;
    // a window too narrow at the gap raises the guard like a failed verify, until the last raise
    if (state_q == Window && raised_q != 4'(raises)) flags_now[FlagWindow] = 1'b0;
    if (state_q == Start && mode_i > 3'd5) flags_now[FlagConfig] = 1'b1;
  end

  assign abort = timed_out || (flags_now != '0 && state_q != Mission);

  always_comb begin
    case (state_q)
      Offset:             step = StepOffset;
      Gate, Window:       step = StepGate;
      Dqs:                step = StepDqs;
      Vref:               step = StepVref;
      DqsAgain:           step = StepDqsAgain;
      First:              step = StepFirst;
      Gap, Verify, Raise, Compress: step = StepRankGap;
      Done:               step = StepDone;
      Failed:             step = StepFailed;
      Mission, MissionFrame: step = StepMission;
      default:            step = StepIdle;
    endcase
  end

  assign status_o = {13'h0, ranks, flag_step_q, flag_rank_q, 1'b0, mission_stopped, mission_busy,
                     fail_q, done_q, training || state_q == Start, step};
  assign flag_set_o    = flags_now;
  assign flags_clear_o = control_i[ControlFlagsClear] || (state_q == Start);

  assign cal_en_o      = state_q == Offset;
  assign gate_train_o  = state_q == Gate;
  assign train_done_o  = done_q;
  assign train_fail_o  = fail_q;
  assign mission_resume = state_q == MissionFrame && frame_done_i;

  // the next rank, or the next step
  function automatic logic last_of(input logic [1:0] rank, input logic [2:0] count);
    return 3'(rank) + 3'd1 >= count;
  endfunction

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= Idle;
      after_frame_q    <= Idle;
      engine_started_q <= 1'b0;
      rank_q           <= '0;
      raised_q         <= '0;
      step_count_q     <= '0;
      done_q           <= 1'b0;
      fail_q           <= 1'b0;
      flag_step_q      <= StepIdle;
      flag_rank_q      <= '0;
      flagged_q        <= 1'b0;
      frame_request_o  <= 1'b0;
      update_start_q   <= 1'b0;
      update_vref_q    <= '0;
      calibration_q    <= 1'b0;
    end else begin
      update_start_q <= 1'b0;
      if (state_q == Offset) calibration_q <= 1'b1;
      else if (frame_done_i) calibration_q <= 1'b0;
      step_count_q   <= step_count_q + 32'd1;
      if (start_offset || start_gate || start_dqs || start_vref || start_r2r || start_mission)
        engine_started_q <= 1'b1;

      if (flags_now != '0 && !flagged_q) begin
        flagged_q   <= 1'b1;
        flag_step_q <= step;
        flag_rank_q <= rank_q;
      end

      if (abort) begin
        fail_q          <= 1'b1;
        frame_request_o <= 1'b0;
        state_q         <= Failed;
      end else begin
        case (state_q)
          Idle, Done, Failed: begin
            if (control_i[ControlTrain]) begin
              state_q <= Start;
            end else if (control_i[ControlMission]) begin
              engine_started_q <= 1'b0;
              state_q          <= Mission;
            end else if (control_i[ControlFrameReset]) begin
              after_frame_q   <= state_q;
              frame_request_o <= 1'b1;
              state_q         <= Frame;
            end
          end

          Start: begin
            done_q           <= 1'b0;
            fail_q           <= 1'b0;
            flagged_q        <= 1'b0;
            flag_step_q      <= StepIdle;
            rank_q           <= '0;
            raised_q         <= '0;
            step_count_q     <= '0;
            engine_started_q <= 1'b0;
            update_start_q   <= 1'b1;
            update_vref_q    <= vref_start;
            state_q          <= Offset;
          end

          Offset: begin
            if (done_offset) begin
              step_count_q    <= '0;
              after_frame_q   <= Gate;
              frame_request_o <= 1'b1;
              state_q         <= Frame;
            end
          end

          Gate, Dqs, DqsAgain, Window, First: begin
            if (state_q == Window && flag_gate[FlagWindow]) begin
              step_count_q     <= '0;
              engine_started_q <= 1'b0;
              rank_q           <= '0;
              frame_request_o  <= 1'b1;
              after_frame_q    <= Raise;
              state_q          <= Frame;
            end else if (done_gate || done_dqs) begin
              step_count_q     <= '0;
              engine_started_q <= 1'b0;
              if (last_of(rank_q, ranks)) begin
                rank_q <= '0;
                frame_request_o <= 1'b1;
                state_q <= Frame;
                case (state_q)
                  Gate:     after_frame_q <= Dqs;
                  Dqs:      after_frame_q <= Vref;
                  DqsAgain: after_frame_q <= Gap;
                  Window:   after_frame_q <= First;
                  default:  after_frame_q <= state_e'(ranks == 3'd1 ? Compress : Verify);
                endcase
              end else begin
                rank_q <= rank_q + 2'd1;
              end
            end
          end

          Vref: begin
            if (done_vref) begin
              step_count_q    <= '0;
              after_frame_q   <= DqsAgain;
              frame_request_o <= 1'b1;
              state_q         <= Frame;
            end
          end

          Gap: begin
            if (done_r2r) begin
              step_count_q     <= '0;
              engine_started_q <= 1'b0;
              state_q          <= state_e'(ranks == 3'd1 ? First : Window);
            end
          end

          Verify: begin
            if (done_r2r) begin
              step_count_q     <= '0;
              engine_started_q <= 1'b0;
              if (pass_r2r) begin
                state_q <= Compress;
              end else begin
                frame_request_o <= 1'b1;
                after_frame_q   <= Raise;
                state_q         <= Frame;
              end
            end
          end

          // a failed verify raises the guard by one tCK and places the gates again
          Raise: begin
            engine_started_q <= 1'b0;
            raised_q <= raised_q + 4'd1;
            state_q  <= Gap;
          end

          Compress: begin
            if (done_r2r) begin
              done_q  <= 1'b1;
              state_q <= Done;
            end
          end

          Frame: begin
            if (frame_done_i) begin
              frame_request_o  <= 1'b0;
              step_count_q     <= '0;
              engine_started_q <= 1'b0;
              state_q          <= after_frame_q;
            end
          end

          Mission: begin
            if (engine_started_q && mission_stopped) begin
              if (control_i[ControlFrameReset]) begin
                frame_request_o <= 1'b1;
                state_q         <= MissionFrame;
              end
            end else if (engine_started_q && !mission_busy && !start_mission) begin
              state_q <= state_e'(done_q ? Done : Idle);
            end
          end

          MissionFrame: begin
            if (frame_done_i) begin
              frame_request_o <= 1'b0;
              state_q         <= state_e'(done_q ? Done : Idle);
            end
          end

          default: state_q <= Idle;
        endcase
      end

      // the gate engine asks for frame_rst between window probes
      if (state_q == Window && !done_gate && flag_gate == '0) frame_request_o <= frame_gate;
    end
  end

endmodule
