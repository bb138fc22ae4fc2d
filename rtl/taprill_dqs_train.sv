// DQS training of one rank. In eye mode the DQS code is swept in steps of two, four reads a
// code 10 tCK apart, with bits 2 to 15 judged by the aligned checker, and the code goes to the
// centre of the longest passing run, which must fail on both sides. In first-edge mode the trim
// code is swept with bit 0 judged after an idle bus and after the partner at the trained gap,
// each at both eye edges, where bit 0 passes up to and from the centring trim respectively.
// The code is placed midway between the idle and the partner centre.
module taprill_dqs_train
  import taprill_pkg::*;
(
  input  logic          clk_i,
  input  logic          rst_ni,
  input  logic          start_i,
  input  logic          first_edge_i,
  input  logic          abort_i,
  input  logic [1:0]    rank_i,
  input  logic [1:0]    partner_i,
  input  logic [4:0]    gap_i,
  input  logic [4:0]    same_rank_tck_i,
  output logic          done_o,
  output logic [Flags-1:0] flag_o,

  input  read_codes_t [Ranks-1:0] rank_codes_i,
  input  logic [Ranks*16-1:0] rank_eye_i,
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

  localparam int unsigned EyeStep = 2;
  localparam int unsigned EyeCodes = (DqsCodeMax + 1) / EyeStep;
  localparam int unsigned EyeReads = EyeCodes * DqsBurstsPerCode;
  // A trim code takes two reads after idle and two partner and rank pairs, the rank reads
  // of each kind first at the right and then at the left eye edge.
  localparam int unsigned FirstReadsPerCode = 6;
  localparam int unsigned FirstReads = (FirstCodeMax + 1) * FirstReadsPerCode;

  typedef enum logic [2:0] {Idle, Sweep, Centre, Write, Fail} state_e;

  state_e      state_q;
  logic        first_q;
  logic [1:0]  rank_q, partner_q;
  logic [4:0]  gap_q, same_rank_q;
  logic [Flags-1:0] fail_flag_q;
  logic [10:0] sent_q, received_q;
  logic        code_pass_q;
  logic        write_step_q;

  // eye runs, in DQS codes
  logic        run_open_q, best_valid_q;
  logic [7:0]  run_start_q, best_start_q, best_end_q;
  logic [7:0]  centre_q;

  // first-edge passes at the eye's right and left edge, one bit a trim code
  logic [15:0] idle_right_q, idle_left_q, after_right_q, after_left_q;

  // request of read number sent_q
  logic [6:0]  send_code;
  logic [3:0]  send_first;
  logic [2:0]  send_slot;
  logic [7:0]  result_code;
  logic [3:0]  result_first;
  logic [2:0]  result_slot;
  read_codes_t own_codes;

  assign own_codes = rank_codes_i[rank_q];

  logic [7:0] eye_left, eye_right;

  assign eye_left  = rank_eye_i[rank_q*16 +: 8];
  assign eye_right = rank_eye_i[rank_q*16 + 8 +: 8];

  always_comb begin
    send_code   = 7'(sent_q >> 2);
    send_first  = 4'(sent_q / 11'(FirstReadsPerCode));
    send_slot   = 3'(sent_q % 11'(FirstReadsPerCode));
    result_code  = 8'(received_q >> 2) << 1;
    result_first = 4'(received_q / 11'(FirstReadsPerCode));
    result_slot  = 3'(received_q % 11'(FirstReadsPerCode));
  end

  always_comb begin
    request_valid_o       = state_q == Sweep && sent_q < (first_q ? 11'(FirstReads) : 11'(EyeReads));
    request_o.rank        = rank_q;
    request_o.codes       = own_codes;
    request_o.spacing_tck = same_rank_q;
    request_o.gate_only   = 1'b0;
    request_o.tag         = 12'(sent_q);
    if (!first_q) begin
      request_o.codes.dqs_code = 8'(send_code) << 1;
    end else begin
      request_o.codes.first_code = send_first;
      request_o.codes.dqs_code   = (send_slot == 3'd0 || send_slot == 3'd3) ? eye_right : eye_left;
      case (send_slot)
        3'd0, 3'd1: request_o.spacing_tck = 5'(GateSpacingTck);
        3'd2, 3'd4: begin
          request_o.rank        = partner_q;
          request_o.codes       = rank_codes_i[partner_q];
          request_o.spacing_tck = 5'(GateSpacingTck);
        end
        default: request_o.spacing_tck = gap_q;
      endcase
    end
  end

  function automatic logic [4:0] ones(input logic [15:0] pass);
    ones = '0;
    for (int k = 0; k < 16; k++) ones = ones + 5'(pass[k]);
  endfunction

  // pass counts
  logic [4:0] idle_right, idle_left, after_right, after_left;
  logic [6:0] first_sum;

  assign idle_right  = ones(idle_right_q);
  assign idle_left   = ones(idle_left_q);
  assign after_right = ones(after_right_q);
  assign after_left  = ones(after_left_q);
  assign first_sum   = 7'd30 + 7'(idle_right) + 7'(after_right) - 7'(idle_left) - 7'(after_left) + 7'd2;


  logic bits_clean, bit0_clean, last_result;

  assign bits_clean  = !result_i.lost && result_i.error_bits[15:2] == '0;
  assign bit0_clean  = !result_i.lost && !result_i.error_bits[0];
  assign last_result = received_q == (first_q ? 11'(FirstReads - 1) : 11'(EyeReads - 1));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= Idle;
      first_q      <= 1'b0;
      rank_q       <= '0;
      partner_q    <= '0;
      gap_q        <= '0;
      same_rank_q  <= '0;
      fail_flag_q  <= '0;
      sent_q       <= '0;
      received_q   <= '0;
      code_pass_q  <= 1'b1;
      write_step_q <= 1'b0;
      run_open_q   <= 1'b0;
      best_valid_q <= 1'b0;
      run_start_q  <= '0;
      best_start_q <= '0;
      best_end_q   <= '0;
      centre_q     <= '0;
      idle_right_q  <= '0;
      idle_left_q   <= '0;
      after_right_q <= '0;
      after_left_q  <= '0;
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
              first_q      <= first_edge_i;
              rank_q       <= rank_i;
              partner_q    <= partner_i;
              gap_q        <= gap_i;
              same_rank_q  <= same_rank_tck_i;
              sent_q       <= '0;
              received_q   <= '0;
              code_pass_q  <= 1'b1;
              run_open_q   <= 1'b0;
              best_valid_q <= 1'b0;
              idle_right_q  <= '1;
              idle_left_q   <= '1;
              after_right_q <= '1;
              after_left_q  <= '1;
              state_q      <= Sweep;
            end
          end

          Sweep: begin
            if (request_valid_o && request_ready_i) sent_q <= sent_q + 11'd1;
            if (missing_i || pair_error_i) begin
              fail_flag_q <= Flags'(1) << (missing_i ? FlagMissing : FlagFirstPair);
              state_q     <= Fail;
            end else if (result_valid_i) begin
              received_q <= received_q + 11'd1;
              if (first_q) begin
                if (!bit0_clean) begin
                  case (result_slot)
                    3'd0:    idle_right_q[result_first] <= 1'b0;
                    3'd1:    idle_left_q[result_first] <= 1'b0;
                    3'd3:    after_right_q[result_first] <= 1'b0;
                    3'd5:    after_left_q[result_first] <= 1'b0;
                    default: ;
                  endcase
                end
                if (last_result) state_q <= Centre;
              end else begin
                // four reads a code, judged together
                if (received_q[1:0] == 2'd3) begin
                  code_pass_q <= 1'b1;
                  if (code_pass_q && bits_clean) begin
                    if (!run_open_q) run_start_q <= result_code;
                    run_open_q <= 1'b1;
                    if (!best_valid_q || (result_code - (run_open_q ? run_start_q : result_code)) > (best_end_q - best_start_q)) begin
                      best_valid_q <= 1'b1;
                      best_start_q <= run_open_q ? run_start_q : result_code;
                      best_end_q   <= result_code;
                    end
                  end else begin
                    run_open_q <= 1'b0;
                  end
                end else if (!bits_clean) begin
                  code_pass_q <= 1'b0;
                end
                if (last_result) state_q <= Centre;
              end
            end
          end

          Centre: begin
            write_step_q <= 1'b0;
            if (first_q) begin
              // no pass at either edge means no bit-0 eye at all
              if ((idle_right_q == '0 && idle_left_q == '0) || (after_right_q == '0 && after_left_q == '0)) begin
                fail_flag_q <= Flags'(1) << FlagFirstEdge;
                state_q     <= Fail;
              end else begin
                centre_q <= first_sum > 7'd63 ? 8'd15 : (first_sum < 7'd2 ? 8'd0 : 8'(first_sum >> 2));
                state_q  <= Write;
              end
            end else if (!best_valid_q || best_start_q == '0 || best_end_q == 8'(DqsCodeMax + 1 - EyeStep)) begin
              // both edges of the eye must be seen
              fail_flag_q <= Flags'(1) << FlagDqsEye;
              state_q     <= Fail;
            end else begin
              centre_q <= 8'((9'(best_start_q) + 9'(best_end_q)) >> 1);
              state_q  <= Write;
            end
          end

          Write: begin
            write_step_q <= 1'b1;
            update_o     <= 1'b1;
            if (first_q) begin
              if (!write_step_q) begin
                update_addr_o <= RegRankStrobe + 8'(rank_q);
                update_data_o <= {20'h0, centre_q[3:0], 8'h0};
                update_mask_o <= 32'h0000_0f00;
              end else begin
                update_addr_o <= RegRankFirst + 8'(rank_q);
                update_data_o <= {3'h0, after_left, 3'h0, after_right, 3'h0, idle_left, 3'h0, idle_right};
                update_mask_o <= 32'h1f1f_1f1f;
              end
            end else begin
              if (!write_step_q) begin
                update_addr_o <= RegRankStrobe + 8'(rank_q);
                update_data_o <= {24'h0, centre_q};
                update_mask_o <= 32'h0000_00ff;
              end else begin
                update_addr_o <= RegRankEye + 8'(rank_q);
                update_data_o <= {16'h0, best_end_q, best_start_q};
                update_mask_o <= 32'h0000_ffff;
              end
            end
            if (write_step_q) begin
              done_o  <= 1'b1;
              state_q <= Idle;
            end
          end

          Fail: begin
            flag_o  <= fail_flag_q;
            state_q <= Idle;
          end

          default: state_q <= Idle;
        endcase
      end
    end
  end

endmodule
