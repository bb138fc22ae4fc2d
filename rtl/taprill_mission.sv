// Mission traffic. A register-set number of reads alternates between two ranks, or takes
// every rank in turn, at the trained gap (tCCD + 2 between reads of one rank), and every burst
// is counted by the aligned checker. A missing strobe or a bad word pair stops the traffic
// with a flag until frame_rst has been applied.
module taprill_mission
  import taprill_pkg::*;
(
  input  logic          clk_i,
  input  logic          rst_ni,
  input  logic          start_i,
  input  logic          stop_i,
  input  logic          resume_i,
  input  logic [2:0]    ranks_i,
  input  logic [1:0]    rank_a_i,
  input  logic [1:0]    rank_b_i,
  input  logic          every_rank_i,
  input  logic [4:0]    gap_override_i,
  input  logic [31:0]   reads_i,
  input  logic [4:0]    gap_i,
  input  logic [4:0]    same_rank_tck_i,
  output logic          busy_o,
  output logic          stopped_o,
  output logic [Flags-1:0] flag_o,

  input  read_codes_t [Ranks-1:0] rank_codes_i,
  input  logic          missing_i,
  input  logic          pair_error_i,

  output logic          request_valid_o,
  output read_request_t request_o,
  input  logic          request_ready_i,
  input  logic          result_valid_i,

  output logic          count_clear_o,
  output logic          count_o,
  output logic [31:0]   reads_done_o
);

  typedef enum logic [1:0] {Idle, Run, Drain, Stopped} state_e;

  state_e      state_q;
  logic [31:0] sent_q, target_q, last_index_q;
  logic [1:0]  rank_a_q, rank_b_q, next_rank_q, previous_rank_q;
  logic        every_rank_q, started_q;
  logic [4:0]  gap_q, same_rank_q;
  logic [2:0]  ranks_q;
  logic [4:0]  in_flight_q;

  assign busy_o        = state_q == Run || state_q == Drain;
  assign stopped_o     = state_q == Stopped;
  assign count_o       = busy_o;

  always_comb begin
    request_valid_o       = state_q == Run && (target_q == '0 || sent_q < target_q);
    request_o.rank        = next_rank_q;
    request_o.codes       = rank_codes_i[next_rank_q];
    request_o.spacing_tck = !started_q ? 5'(GateSpacingTck)
                          : (next_rank_q == previous_rank_q ? same_rank_q : gap_q);
    request_o.gate_only   = 1'b0;
    request_o.tag         = 12'(sent_q);
  end

  logic accepted;
  assign accepted = request_valid_o && request_ready_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= Idle;
      sent_q          <= '0;
      target_q        <= '0;
      last_index_q    <= '0;
      rank_a_q        <= '0;
      rank_b_q        <= '0;
      next_rank_q     <= '0;
      previous_rank_q <= '0;
      every_rank_q    <= 1'b0;
      started_q       <= 1'b0;
      gap_q           <= '0;
      same_rank_q     <= '0;
      ranks_q         <= 3'd1;
      in_flight_q     <= '0;
      count_clear_o   <= 1'b0;
      reads_done_o    <= '0;
      flag_o          <= '0;
    end else begin
      count_clear_o <= 1'b0;
      flag_o        <= '0;
      in_flight_q   <= in_flight_q + 5'(accepted) - 5'(result_valid_i && in_flight_q != '0);
      if (result_valid_i && busy_o) reads_done_o <= reads_done_o + 32'd1;

      case (state_q)
        Idle: begin
          if (start_i) begin
            target_q      <= reads_i;
            last_index_q  <= reads_i - 32'd1;
            sent_q        <= '0;
            rank_a_q      <= rank_a_i;
            rank_b_q      <= rank_b_i;
            every_rank_q  <= every_rank_i;
            next_rank_q   <= every_rank_i ? 2'd0 : rank_a_i;
            gap_q         <= gap_override_i != '0 ? gap_override_i : gap_i;
            same_rank_q   <= same_rank_tck_i;
            ranks_q       <= ranks_i;
            started_q     <= 1'b0;
            reads_done_o  <= '0;
            count_clear_o <= 1'b1;
            state_q       <= Run;
          end
        end

        Run: begin
          if (accepted) begin
            sent_q        <= sent_q + 32'd1;
            started_q       <= 1'b1;
            previous_rank_q <= next_rank_q;
            if (every_rank_q) next_rank_q <= (3'(next_rank_q) + 3'd1 >= ranks_q) ? 2'd0 : next_rank_q + 2'd1;
            else              next_rank_q <= next_rank_q == rank_a_q ? rank_b_q : rank_a_q;
          end
          if (missing_i || pair_error_i) begin
            flag_o  <= Flags'(1) << (missing_i ? FlagMissing : FlagFirstPair);
            state_q <= Stopped;
          end else if (stop_i || (target_q != '0 && accepted && sent_q == last_index_q)) begin
            state_q <= Drain;
          end
        end

        Drain: begin
          if (missing_i || pair_error_i) begin
            flag_o  <= Flags'(1) << (missing_i ? FlagMissing : FlagFirstPair);
            state_q <= Stopped;
          end else if (in_flight_q == '0) begin
            state_q <= Idle;
          end
        end

        default: begin
          if (resume_i) state_q <= Idle;
        end
      endcase
    end
  end

endmodule
