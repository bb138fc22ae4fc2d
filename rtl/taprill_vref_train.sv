// VREF training. Each rank is read at its own DQS centre, four reads a probe, while a binary
// search finds the lowest and the highest passing VREF code on either side of the start
// code. The common code is then the middle of the overlap of all ranks' ranges, which
// maximises the worst rank's margin. Each probe waits for its results and for vref_gen to
// settle after the code change.
module taprill_vref_train
  import taprill_pkg::*;
(
  input  logic          clk_i,
  input  logic          rst_ni,
  input  logic          start_i,
  input  logic          abort_i,
  input  logic [2:0]    ranks_i,
  input  logic [5:0]    start_code_i,
  input  logic [4:0]    same_rank_tck_i,
  output logic          done_o,
  output logic [Flags-1:0] flag_o,

  input  read_codes_t [Ranks-1:0] rank_codes_i,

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

  localparam int unsigned SettleCycles = 12;  // vref_gen settles within 50 ns
  localparam int unsigned ProbeReads = 4;

  typedef enum logic [3:0] {Idle, Apply, Settle, Probe, Judge, Choose, NextRank, Common, Write} state_e;

  state_e     state_q;
  logic [2:0] ranks_q;
  logic [1:0] rank_q;
  logic [5:0] start_q;
  logic [4:0] same_rank_q;
  logic       upper_q;        // searching the upper limit
  logic       checked_q;      // start code passed for this rank
  logic [5:0] low_q, high_q, probe_q;
  logic [5:0] limit_low_q [Ranks];
  logic [5:0] limit_high_q [Ranks];
  logic [3:0] settle_q;
  logic [2:0] sent_q, received_q;
  logic       pass_q;
  logic [2:0] write_step_q;
  logic [5:0] common_q;

  // overlap of the ranks' ranges
  // A rank that still passes at code 63 has its upper limit beyond the DAC, below the 1 level
  // that the termination holds at VDDQ. That limit is taken at the rail code, because the
  // middle of a range cut at code 63 sits well below the eye's centre.
  logic [5:0] floor_code;
  logic [6:0] ceiling_code, rank_ceiling, middle_code;

  always_comb begin
    floor_code   = '0;
    ceiling_code = 7'(VrefRailCode);
    rank_ceiling = '0;
    for (int r = 0; r < Ranks; r++) begin
      if (3'(r) < ranks_q) begin
        rank_ceiling = limit_high_q[r] == 6'(VrefCodeMax) ? 7'(VrefRailCode) : 7'(limit_high_q[r]);
        if (limit_low_q[r] > floor_code)  floor_code = limit_low_q[r];
        if (rank_ceiling < ceiling_code)  ceiling_code = rank_ceiling;
      end
    end
    middle_code = 7'((8'(floor_code) + 8'(ceiling_code)) >> 1);
  end

  assign request_valid_o       = state_q == Probe && sent_q < 3'(ProbeReads);
  assign request_o.rank        = rank_q;
  assign request_o.codes       = rank_codes_i[rank_q];
  assign request_o.spacing_tck = same_rank_q;
  assign request_o.gate_only   = 1'b0;
  assign request_o.tag         = 12'(sent_q);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      ranks_q      <= '0;
      rank_q       <= '0;
      start_q      <= '0;
      same_rank_q  <= '0;
      upper_q      <= 1'b0;
      checked_q    <= 1'b0;
      low_q        <= '0;
      high_q       <= '0;
      probe_q      <= '0;
      for (int r = 0; r < Ranks; r++) begin
        limit_low_q[r]  <= '0;
        limit_high_q[r] <= 6'(VrefCodeMax);
      end
      settle_q     <= '0;
      sent_q     <= '0;
      received_q   <= '0;
      pass_q       <= 1'b0;
      write_step_q <= '0;
      common_q     <= '0;
      done_o       <= 1'b0;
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
              ranks_q     <= ranks_i;
              start_q     <= start_code_i;
              same_rank_q <= same_rank_tck_i;
              rank_q      <= '0;
              upper_q     <= 1'b0;
              checked_q   <= 1'b0;
              probe_q     <= start_code_i;
              for (int r = 0; r < Ranks; r++) begin
                limit_low_q[r]  <= '0;
                limit_high_q[r] <= 6'(VrefCodeMax);
              end
              state_q     <= Apply;
            end
          end

          Apply: begin
            update_o      <= 1'b1;
            update_addr_o <= RegVref;
            update_data_o <= {26'h0, probe_q};
            update_mask_o <= 32'h0000_003f;
            settle_q      <= '0;
            state_q       <= Settle;
          end

          Settle: begin
            settle_q <= settle_q + 4'd1;
            if (settle_q == 4'(SettleCycles)) begin
              sent_q   <= '0;
              received_q <= '0;
              pass_q     <= 1'b1;
              state_q    <= Probe;
            end
          end

          Probe: begin
            if (request_valid_o && request_ready_i) sent_q <= sent_q + 3'd1;
            if (result_valid_i) begin
              received_q <= received_q + 3'd1;
              if (result_i.lost || result_i.error_bits[15:2] != '0) pass_q <= 1'b0;
              if (received_q == 3'(ProbeReads - 1)) state_q <= Judge;
            end
          end

          // The lower search keeps high_q passing and the upper search keeps low_q passing.
          Judge: begin
            state_q <= Choose;
            if (!checked_q) begin
              checked_q <= 1'b1;
              low_q     <= '0;
              high_q    <= start_q;
              if (!pass_q) begin
                flag_o  <= Flags'(1) << FlagVref;
                state_q <= Idle;
              end
            end else if (!upper_q) begin
              if (pass_q) high_q <= probe_q;
              else        low_q  <= probe_q + 6'd1;
            end else begin
              if (pass_q) low_q  <= probe_q;
              else        high_q <= probe_q - 6'd1;
            end
          end

          Choose: begin
            state_q <= Apply;
            if (low_q != high_q) begin
              probe_q <= upper_q ? 6'((7'(low_q) + 7'(high_q) + 7'd1) >> 1) : 6'((7'(low_q) + 7'(high_q)) >> 1);
            end else if (!upper_q) begin
              limit_low_q[rank_q] <= low_q;
              upper_q <= 1'b1;
              low_q   <= start_q;
              high_q  <= 6'(VrefCodeMax);
              probe_q <= 6'((7'(start_q) + 7'(VrefCodeMax) + 7'd1) >> 1);
              if (start_q == 6'(VrefCodeMax)) begin
                limit_high_q[rank_q] <= start_q;
                state_q <= NextRank;
              end
            end else begin
              limit_high_q[rank_q] <= low_q;
              state_q <= NextRank;
            end
          end

          NextRank: begin
            if (3'(rank_q) + 3'd1 == ranks_q) begin
              state_q <= Common;
            end else begin
              rank_q    <= rank_q + 2'd1;
              upper_q   <= 1'b0;
              checked_q <= 1'b0;
              probe_q   <= start_q;
              state_q   <= Apply;
            end
          end

          Common: begin
            write_step_q <= '0;
            if (ceiling_code < 7'(floor_code)) begin
              flag_o  <= Flags'(1) << FlagVref;
              state_q <= Idle;
            end else begin
              common_q <= middle_code > 7'(VrefCodeMax) ? 6'(VrefCodeMax) : middle_code[5:0];
              state_q  <= Write;
            end
          end

          Write: begin
            write_step_q <= write_step_q + 3'd1;
            update_o     <= 1'b1;
            if (write_step_q == 3'(Ranks)) begin
              update_addr_o <= RegVref;
              update_data_o <= {26'h0, common_q};
              update_mask_o <= 32'h0000_003f;
              done_o        <= 1'b1;
              state_q       <= Idle;
            end else begin
              update_addr_o <= RegRankEye + 8'(write_step_q);
              update_data_o <= {2'b00, limit_high_q[write_step_q[1:0]], 2'b00, limit_low_q[write_step_q[1:0]], 16'h0};
              update_mask_o <= 3'(write_step_q) < ranks_q ? 32'h3f3f_0000 : 32'h0;
            end
          end

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
