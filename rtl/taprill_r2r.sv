// Rank-to-rank training. The gap step rounds the spread of the first and last rank's edge
// positions (coarse times cpt plus fine, so ranks in different coarse slots compare correctly)
// up to whole tCK, adds tCCD and the guard, never going below tCCD + 2, and checks that every
// middle rank lies inside that span. The verify step reads the pair and then every rank in
// turn at the gap, and the compress step makes the smallest coarse slot the read-latency base.
module taprill_r2r
  import taprill_pkg::*;
(
  input  logic          clk_i,
  input  logic          rst_ni,
  input  logic          start_i,
  input  logic [1:0]    operation_i,   // 0 gap, 1 verify, 2 compress
  input  logic          abort_i,
  input  logic [2:0]    ranks_i,
  input  logic [3:0]    tccd_i,
  input  logic [3:0]    guard_i,
  input  logic [3:0]    raised_i,
  input  logic [9:0]    cpt_i,
  input  logic [4:0]    gap_i,
  output logic          done_o,
  output logic          pass_o,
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

  output logic          update_o,
  output logic [7:0]    update_addr_o,
  output logic [31:0]   update_data_o,
  output logic [31:0]   update_mask_o
);

  localparam int unsigned PairReads = 32;
  localparam int unsigned CycleReads = 32;

  typedef enum logic [2:0] {Idle, Edges, Spread, Round, Gap, Verify, Judge, Compress} state_e;

  state_e      state_q;
  logic [2:0]  ranks_q;
  logic [1:0]  last_rank;
  logic [12:0] delta_q, covered_q, edge_first_q, edge_last_q;
  logic        first_lower_q;
  logic [3:0]  spread_q;
  logic [6:0]  sent_q, received_q;
  logic        pass_q;
  logic [2:0]  write_step_q;
  logic [6:0]  total_reads;
  logic [1:0]  cycle_rank_q;

  assign last_rank   = 2'(ranks_q - 3'd1);
  assign total_reads = ranks_q > 3'd2 ? 7'(PairReads + CycleReads) : 7'(PairReads);

  // edge positions in fine codes
  // The gap step takes two cycles before its rounding loop, one to take the first and last
  // rank's edges from the rank mux and one to order them and subtract, so that no cycle holds
  // more than one of these steps.
  logic [12:0] edge_low, edge_high;
  logic        middle_outside;
  logic [3:0]  base_coarse;

  assign edge_low  = first_lower_q ? edge_first_q : edge_last_q;
  assign edge_high = first_lower_q ? edge_last_q : edge_first_q;

  always_comb begin
    middle_outside = 1'b0;
    base_coarse    = 4'(CoarseMax);
    for (int r = 0; r < Ranks; r++) begin
      if (3'(r) < ranks_q) begin
        if (r != 0 && 2'(r) != last_rank
            && (rank_edge_i[r*13 +: 13] < edge_low || rank_edge_i[r*13 +: 13] > edge_high))
          middle_outside = 1'b1;
        if (rank_codes_i[r].coarse < base_coarse) base_coarse = rank_codes_i[r].coarse;
      end
    end
  end

  // verify reads
  logic [4:0] gap_value;
  logic [4:0] gap_q;

  assign gap_value = (5'(tccd_i) + 5'(spread_q) + 5'(guard_i) + 5'(raised_i) < 5'(tccd_i) + 5'(SameRankMinTck))
                   ? 5'(tccd_i) + 5'(SameRankMinTck)
                   : 5'(tccd_i) + 5'(spread_q) + 5'(guard_i) + 5'(raised_i);

  always_comb begin
    request_valid_o       = state_q == Verify && sent_q < total_reads;
    request_o.rank        = sent_q < 7'(PairReads) ? (sent_q[0] ? last_rank : 2'd0) : cycle_rank_q;
    request_o.codes       = rank_codes_i[request_o.rank];
    request_o.spacing_tck = sent_q == '0 ? 5'(GateSpacingTck) : gap_q;
    request_o.gate_only   = 1'b0;
    request_o.tag         = 12'(sent_q);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      ranks_q      <= 3'd1;
      delta_q      <= '0;
      covered_q    <= '0;
      edge_first_q <= '0;
      edge_last_q  <= '0;
      first_lower_q <= 1'b0;
      spread_q     <= '0;
      sent_q       <= '0;
      received_q   <= '0;
      pass_q       <= 1'b0;
      write_step_q <= '0;
      cycle_rank_q <= '0;
      gap_q        <= '0;
      done_o       <= 1'b0;
      pass_o       <= 1'b0;
      flag_o       <= '0;
      update_o     <= 1'b0;
      update_addr_o <= '0;
      update_data_o <= '0;
      update_mask_o <= '0;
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
              ranks_q      <= ranks_i;
              sent_q       <= '0;
              received_q   <= '0;
              pass_q       <= 1'b1;
              write_step_q <= '0;
              cycle_rank_q <= '0;
              gap_q        <= gap_i;
              spread_q     <= '0;
              covered_q    <= '0;
              case (operation_i)
                2'd0:    state_q <= Edges;
                2'd1:    state_q <= Verify;
                default: state_q <= Compress;
              endcase
            end
          end

          Edges: begin
            edge_first_q <= rank_edge_i[0 +: 13];
            edge_last_q  <= rank_edge_i[last_rank*13 +: 13];
            state_q      <= Spread;
          end

          Spread: begin
            first_lower_q <= edge_first_q < edge_last_q;
            delta_q       <= edge_first_q < edge_last_q ? edge_last_q - edge_first_q
                                                        : edge_first_q - edge_last_q;
            state_q       <= Round;
          end

          // spread in whole tCK, rounded up
          Round: begin
            if (covered_q < delta_q && spread_q != 4'hf && cpt_i != '0) begin
              covered_q <= covered_q + 13'(cpt_i);
              spread_q  <= spread_q + 4'd1;
            end else begin
              state_q <= Gap;
            end
          end

          Gap: begin
            write_step_q <= write_step_q + 3'd1;
            update_o     <= 1'b1;
            if (write_step_q == '0) begin
              update_addr_o <= RegGap;
              update_data_o <= {20'h0, raised_i, 3'h0, gap_value};
              update_mask_o <= 32'h0000_0f1f;
            end else begin
              update_addr_o <= RegCpt;
              update_data_o <= {3'h0, delta_q, 16'h0};
              update_mask_o <= 32'h1fff_0000;
              if (middle_outside) flag_o <= Flags'(1) << FlagMiddleRank;
              else                done_o <= 1'b1;
              state_q <= Idle;
            end
          end

          Verify: begin
            if (request_valid_o && request_ready_i) begin
              sent_q <= sent_q + 7'd1;
              if (sent_q >= 7'(PairReads))
                cycle_rank_q <= (3'(cycle_rank_q) + 3'd1 == ranks_q) ? 2'd0 : cycle_rank_q + 2'd1;
            end
            if (missing_i || pair_error_i) pass_q <= 1'b0;
            if (result_valid_i) begin
              received_q <= received_q + 7'd1;
              if (result_i.lost || result_i.error_bits != '0) pass_q <= 1'b0;
              if (received_q == total_reads - 7'd1) state_q <= Judge;
            end
          end

          Judge: begin
            pass_o  <= pass_q && !missing_i;
            done_o  <= 1'b1;
            state_q <= Idle;
          end

          // the tightest rank becomes the base, each rank keeps its offset
          Compress: begin
            write_step_q <= write_step_q + 3'd1;
            update_o     <= 1'b1;
            if (write_step_q == 3'(Ranks)) begin
              update_addr_o <= RegGap;
              update_data_o <= {12'h0, base_coarse, 16'h0};
              update_mask_o <= 32'h000f_0000;
              done_o        <= 1'b1;
              state_q       <= Idle;
            end else begin
              update_addr_o <= RegRankGate + 8'(write_step_q);
              update_data_o <= {8'h0, rank_codes_i[write_step_q[1:0]].coarse - base_coarse, 20'h0};
              update_mask_o <= 3'(write_step_q) < ranks_q ? 32'h00f0_0000 : 32'h0;
            end
          end

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
