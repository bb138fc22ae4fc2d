// Read commands. Each requested read is placed on a whole tCK (rd_start with rd_phase), its
// codes are held from its rd_start until after its open_late and then stepped to the next
// queued read's codes, and one result a read comes back in command order (the checked burst,
// gate_sample for a gate-only read, or a lost flag after the read time-out). The module also
// owns frame_rst, which it applies only after every read has finished and the strobe is idle.
module taprill_command
  import taprill_pkg::*;
(
  input  logic          clk_i,
  input  logic          rst_ni,

  input  logic          request_valid_i,
  input  read_request_t request_i,
  output logic          request_ready_o,

  input  logic [9:0]    cpt_i,
  input  logic [3:0]    hold_margin_i,
  input  logic [13:0]   read_timeout_i,

  input  logic          frame_request_i,
  output logic          frame_done_o,

  input  logic [15:0]   burst_i,
  input  logic          burst_valid_i,
  input  logic          sample_i,
  output logic          stray_o,

  output logic          result_valid_o,
  output read_result_t  result_o,

  input  logic          count_clear_i,
  input  logic          count_i,
  output logic [31:0]   errors_o,
  output logic [31:0]   bits_o,

  output logic          rd_start_o,
  output logic [1:0]    rd_phase_o,
  output logic [1:0]    rd_rank_o,
  output logic [3:0]    coarse_o,
  output logic [8:0]    gate_code_o,
  output logic [7:0]    dqs_code_o,
  output logic [3:0]    first_code_o,
  output logic          frame_rst_o
);

  localparam int unsigned CodeDepth = 8;
  localparam int unsigned ResultDepth = 16;
  localparam int unsigned QuietCycles = 16;
  // frame_rst lasts 32 tCK: the gate's placement register can take 21 clk800 edges to flush a
  // power-up pulse, and its fine line up to 6.4 ns more at full code and slow
  localparam int unsigned FrameCycles = 8;

  // time base in clk_i cycles and tCK
  logic [13:0] cycle_q, next_cycle;
  logic [15:0] next_tck;

  assign next_tck = {next_cycle, 2'b00};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cycle_q    <= '0;
      next_cycle <= 14'd1;
    end else begin
      cycle_q    <= next_cycle;
      next_cycle <= next_cycle + 14'd1;
    end
  end

  // The head read waits in flops for a cycle while its earliest start and its code hold
  // are computed, so that the launch below starts from registers. A read still starts on
  // its own tCK at any spacing of 9 tCK or more.
  read_request_t head_q;
  logic          head_valid_q, head_ready_q;
  logic          take;
  logic [15:0]   earliest_q;
  logic [5:0]    hold_q;

  // fine delay of the head read in whole tCK, rounded up
  logic [3:0] fine_tck;

  always_comb begin
    fine_tck = '0;
    if (cpt_i == '0) begin
      fine_tck = 4'(head_q.codes.gate_code >> FineShiftTck) + 4'd1;
    end else begin
      for (int k = 1; k <= 8; k++)
        if (13'(head_q.codes.gate_code) > 13'(k) * 13'(cpt_i)) fine_tck = 4'(k + 1);
      if (head_q.codes.gate_code != '0 && fine_tck == '0) fine_tck = 4'd1;
    end
  end

  // earliest start of the head read
  logic        started_q;
  logic [15:0] last_start_q, release_q;
  logic [15:0] after_last, after_release, earliest;

  assign after_last    = last_start_q + 16'(head_q.spacing_tck);
  assign after_release = release_q + 16'd2 - 16'(GateN0) - 16'(head_q.codes.coarse);

  always_comb begin
    earliest = next_tck;
    if (started_q) begin
      earliest = after_last;
      if ($signed(after_release - after_last) > 0) earliest = after_release;
    end
  end

  // launch
  logic [15:0] wait_tck, start_tck;
  logic [15:0] switch_tck;
  logic [13:0] switch_cycle;
  logic [1:0]  phase;
  logic        code_full, result_full, launch, frame_busy;

  assign wait_tck        = earliest_q - next_tck;
  assign phase           = $signed(wait_tck) < 0 ? 2'd0 : wait_tck[1:0];
  assign launch          = head_ready_q && !frame_busy && !code_full && !result_full && $signed(wait_tck) <= 3;
  assign request_ready_o = !head_valid_q || launch;
  assign take            = request_valid_i && request_ready_o;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      head_valid_q <= 1'b0;
      head_ready_q <= 1'b0;
      head_q       <= '0;
      earliest_q   <= '0;
      hold_q       <= '0;
    end else begin
      if (take) begin
        head_valid_q <= 1'b1;
        head_ready_q <= 1'b0;
        head_q       <= request_i;
      end else if (launch) begin
        head_valid_q <= 1'b0;
        head_ready_q <= 1'b0;
      end else if (head_valid_q && !head_ready_q) begin
        head_ready_q <= 1'b1;
        earliest_q   <= earliest;
        hold_q       <= 6'(GateN0) + 6'(head_q.codes.coarse) + 6'(fine_tck) + 6'(hold_margin_i) + 6'd3;
      end
    end
  end

  // codes step at the first clk_i edge after the hold
  assign start_tck    = next_tck + 16'(phase);
  assign switch_tck   = next_tck + 16'(phase) + 16'(hold_q);
  assign switch_cycle = 14'(switch_tck >> 2);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      started_q    <= 1'b0;
      last_start_q <= '0;
      release_q    <= '0;
    end else if (launch) begin
      started_q    <= 1'b1;
      last_start_q <= start_tck;
      release_q    <= {switch_cycle, 2'b00} + (head_q.gate_only ? 16'(4 * (SampleSettleCycles + 1)) : 16'd0);
    end
  end

  // command outputs
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rd_start_o <= 1'b0;
      rd_phase_o <= '0;
      rd_rank_o  <= '0;
      coarse_o   <= '0;
    end else begin
      rd_start_o <= launch;
      if (launch) begin
        rd_phase_o <= phase;
        rd_rank_o  <= head_q.rank;
        coarse_o   <= head_q.codes.coarse;
      end
    end
  end

  // code queue, one entry a read
  logic [13:0] code_switch_q [CodeDepth];
  read_codes_t code_value_q [CodeDepth];
  logic [2:0]  code_head_q, code_tail_q;
  logic [3:0]  code_count_q;
  logic        code_pop;
  read_codes_t codes_q, codes_d;

  assign code_full = code_count_q == 4'(CodeDepth);
  assign code_pop  = code_count_q != '0 && $signed(next_cycle - code_switch_q[code_head_q]) >= 0;

  always_comb begin
    codes_d = codes_q;
    if (code_pop) begin
      if (code_count_q > 4'd1)   codes_d = code_value_q[code_head_q + 3'd1];
      else if (head_valid_q)   codes_d = head_q.codes;
    end else if (launch && code_count_q == '0) begin
      codes_d = head_q.codes;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      code_head_q  <= '0;
      code_tail_q  <= '0;
      code_count_q <= '0;
      codes_q      <= '0;
    end else begin
      codes_q <= codes_d;
      if (launch) code_tail_q <= code_tail_q + 3'd1;
      if (code_pop) code_head_q <= code_head_q + 3'd1;
      code_count_q <= code_count_q + 4'(launch) - 4'(code_pop);
    end
  end

  always_ff @(posedge clk_i) begin
    if (launch) begin
      code_switch_q[code_tail_q] <= switch_cycle;
      code_value_q[code_tail_q]  <= head_q.codes;
    end
  end

  assign gate_code_o  = codes_q.gate_code;
  assign dqs_code_o   = codes_q.dqs_code;
  assign first_code_o = codes_q.first_code;

  // expected bursts and checker
  logic [15:0] expected;
  logic [15:0] error_bits;
  logic [15:0] head_expected;
  logic        count_burst, count_lost;

  taprill_prbs u_prbs (
    .clk_i,
    .rst_ni,
    .advance_i     (launch),
    .expected_o    (expected),
    .received_i    (burst_i),
    .compare_i     (head_expected),
    .error_bits_o  (error_bits),
    .count_clear_i,
    .count_i       (count_burst),
    .count_lost_i  (count_lost),
    .errors_o,
    .bits_o
  );

  // result queue, in command order
  logic [11:0] result_tag_q [ResultDepth];
  logic [15:0] result_expected_q [ResultDepth];
  logic [13:0] result_switch_q [ResultDepth];
  logic        result_gate_q [ResultDepth];
  logic [3:0]  result_head_q, result_tail_q;
  logic [4:0]  result_count_q;
  logic        result_any, head_gate, head_due, result_pop;
  logic        take_burst, take_sample, take_lost;

  assign result_full   = result_count_q == 5'(ResultDepth);
  assign result_any    = result_count_q != '0;
  assign head_gate     = result_gate_q[result_head_q];
  assign head_expected = result_expected_q[result_head_q];
  assign head_due      = $signed(cycle_q - result_switch_q[result_head_q]
                                 - (head_gate ? 14'(SampleSettleCycles) : read_timeout_i)) >= 0;

  assign take_burst  = result_any && !head_gate && burst_valid_i;
  assign take_sample = result_any && head_gate && head_due;
  assign take_lost   = result_any && !head_gate && !burst_valid_i && head_due;
  assign result_pop  = take_burst || take_sample || take_lost;
  assign stray_o     = burst_valid_i && !(result_any && !head_gate);
  assign count_burst = count_i && take_burst;
  assign count_lost  = count_i && take_lost;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      result_head_q  <= '0;
      result_tail_q  <= '0;
      result_count_q <= '0;
    end else begin
      if (launch) result_tail_q <= result_tail_q + 4'd1;
      if (result_pop) result_head_q <= result_head_q + 4'd1;
      result_count_q <= result_count_q + 5'(launch) - 5'(result_pop);
    end
  end

  always_ff @(posedge clk_i) begin
    if (launch) begin
      result_tag_q[result_tail_q]      <= head_q.tag;
      result_expected_q[result_tail_q] <= expected;
      result_gate_q[result_tail_q]     <= head_q.gate_only;
      result_switch_q[result_tail_q]   <= switch_cycle;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      result_valid_o <= 1'b0;
      result_o       <= '0;
    end else begin
      result_valid_o <= result_pop;
      if (result_pop) begin
        result_o.tag        <= result_tag_q[result_head_q];
        result_o.data       <= take_burst ? burst_i : '0;
        result_o.error_bits <= take_burst ? error_bits : {16{take_lost}};
        result_o.sample     <= take_sample && sample_i;
        result_o.lost       <= take_lost;
      end
    end
  end

  // frame reset once the strobe is idle
  typedef enum logic [1:0] {FrameIdle, FrameWait, FramePulse, FrameDone} frame_state_e;

  frame_state_e frame_state_q;
  logic [4:0]   frame_count_q;
  logic         idle;

  assign frame_busy = frame_state_q != FrameIdle;
  assign idle       = code_count_q == '0 && result_count_q == '0;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      frame_state_q <= FrameIdle;
      frame_count_q <= '0;
      frame_rst_o   <= 1'b0;
      frame_done_o  <= 1'b0;
    end else begin
      frame_done_o <= 1'b0;
      case (frame_state_q)
        FrameIdle: begin
          frame_count_q <= '0;
          if (frame_request_i) frame_state_q <= FrameWait;
        end
        FrameWait: begin
          if (!idle || launch) begin
            frame_count_q <= '0;
          end else if (frame_count_q == 5'(QuietCycles)) begin
            frame_count_q <= '0;
            frame_rst_o   <= 1'b1;
            frame_state_q <= FramePulse;
          end else begin
            frame_count_q <= frame_count_q + 5'd1;
          end
        end
        FramePulse: begin
          if (frame_count_q == 5'(FrameCycles - 1)) begin
            frame_rst_o   <= 1'b0;
            frame_done_o  <= 1'b1;
            frame_state_q <= FrameDone;
          end else begin
            frame_count_q <= frame_count_q + 5'd1;
          end
        end
        default: begin
          if (!frame_request_i) frame_state_q <= FrameIdle;
        end
      endcase
    end
  end

endmodule
