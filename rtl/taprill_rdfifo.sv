// Read FIFO. The rise and fall demux words cross into clk_i through their own four-word
// FIFOs and are paired by their first-of-burst flags into one 16-bit burst. A pair whose
// flags disagree, or a second word without a first, is reported and dropped. A flush, which
// follows frame_rst and every fall of cal_en, empties both FIFOs and the pairing state.
module taprill_rdfifo
  import taprill_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        frame_rst_i,
  input  logic        cal_en_i,

  input  logic        rise_wclk_i,
  input  logic [3:0]  rise_word_i,
  input  logic        rise_first_i,
  input  logic        fall_wclk_i,
  input  logic [3:0]  fall_word_i,
  input  logic        fall_first_i,

  output logic [15:0] burst_o,
  output logic        burst_valid_o,
  output logic        pair_error_o
);

  localparam int unsigned FlushCycles = 4;

  // flush control
  logic       cal_en_q;
  logic [2:0] flush_count_q;
  logic       flush_q;
  logic       write_rst_n;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cal_en_q      <= 1'b0;
      flush_count_q <= '0;
      flush_q       <= 1'b1;
    end else begin
      cal_en_q <= cal_en_i;
      if (frame_rst_i || (cal_en_q && !cal_en_i)) begin
        flush_count_q <= 3'(FlushCycles);
        flush_q       <= 1'b1;
      end else if (flush_count_q != 0) begin
        flush_count_q <= flush_count_q - 3'd1;
        flush_q       <= 1'b1;
      end else begin
        flush_q <= 1'b0;
      end
    end
  end

  assign write_rst_n = rst_ni & ~flush_q;

  // word FIFOs
  logic       rise_valid, fall_valid, pop;
  logic [4:0] rise_entry, fall_entry;

  taprill_word_fifo u_rise_fifo (
    .wclk_i  (rise_wclk_i),
    .wrst_ni (write_rst_n),
    .wdata_i ({rise_first_i, rise_word_i}),
    .clk_i,
    .rst_ni,
    .flush_i (flush_q),
    .pop_i   (pop),
    .valid_o (rise_valid),
    .rdata_o (rise_entry)
  );

  taprill_word_fifo u_fall_fifo (
    .wclk_i  (fall_wclk_i),
    .wrst_ni (write_rst_n),
    .wdata_i ({fall_first_i, fall_word_i}),
    .clk_i,
    .rst_ni,
    .flush_i (flush_q),
    .pop_i   (pop),
    .valid_o (fall_valid),
    .rdata_o (fall_entry)
  );

  assign pop = rise_valid && fall_valid && !flush_q;

  // pairing by first-of-burst flag
  logic        have_first_q;
  logic [3:0]  first_rise_q, first_fall_q;
  logic [15:0] burst_q;
  logic        burst_valid_q, pair_error_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      have_first_q  <= 1'b0;
      first_rise_q  <= '0;
      first_fall_q  <= '0;
      burst_q       <= '0;
      burst_valid_q <= 1'b0;
      pair_error_q  <= 1'b0;
    end else begin
      burst_valid_q <= 1'b0;
      pair_error_q  <= 1'b0;
      if (flush_q) begin
        have_first_q <= 1'b0;
      end else if (pop) begin
        if (rise_entry[4] != fall_entry[4]) begin
          pair_error_q <= 1'b1;
          have_first_q <= 1'b0;
        end else if (rise_entry[4]) begin
          pair_error_q <= have_first_q;
          have_first_q <= 1'b1;
          first_rise_q <= rise_entry[3:0];
          first_fall_q <= fall_entry[3:0];
        end else if (!have_first_q) begin
          pair_error_q <= 1'b1;
        end else begin
          have_first_q  <= 1'b0;
          burst_valid_q <= 1'b1;
          for (int i = 0; i < 4; i++) begin
            burst_q[2 * i]         <= first_rise_q[i];
            burst_q[2 * i + 1]     <= first_fall_q[i];
            burst_q[8 + 2 * i]     <= rise_entry[i];
            burst_q[8 + 2 * i + 1] <= fall_entry[i];
          end
        end
      end
    end
  end

  assign burst_o       = burst_q;
  assign burst_valid_o = burst_valid_q;
  assign pair_error_o  = pair_error_q;

endmodule
