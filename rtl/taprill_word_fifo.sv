// Four-word asynchronous FIFO from a demux word clock to clk_i, Gray-coded pointers
module taprill_word_fifo (
  input  logic       wclk_i,
  input  logic       wrst_ni,
  input  logic [4:0] wdata_i,

  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       flush_i,
  input  logic       pop_i,
  output logic       valid_o,
  output logic [4:0] rdata_o
);

  logic [4:0] memory_q [4];
  logic [2:0] write_bin_q, write_gray_q;
  logic [2:0] read_bin_q, read_gray_q;
  logic [2:0] write_gray_sync_q, write_gray_meta_q;
  logic [2:0] write_bin_next;

  // word clock side
  // The write side is held in reset by the flush, which is applied only while the strobe is idle.
  // Words are written on the falling edge of wclk_i because demux4 loads its word register on
  // the rising edge, and its outputs settle within the pulse.
  assign write_bin_next = write_bin_q + 3'd1;

  always_ff @(negedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      write_bin_q  <= '0;
      write_gray_q <= '0;
    end else begin
      write_bin_q  <= write_bin_next;
      write_gray_q <= write_bin_next ^ (write_bin_next >> 1);
    end
  end

  always_ff @(negedge wclk_i) begin
    memory_q[write_bin_q[1:0]] <= wdata_i;
  end

  // controller clock side
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      write_gray_meta_q <= '0;
      write_gray_sync_q <= '0;
      read_bin_q        <= '0;
      read_gray_q       <= '0;
    end else if (flush_i) begin
      write_gray_meta_q <= '0;
      write_gray_sync_q <= '0;
      read_bin_q        <= '0;
      read_gray_q       <= '0;
    end else begin
      write_gray_meta_q <= write_gray_q;
      write_gray_sync_q <= write_gray_meta_q;
      if (pop_i && valid_o) begin
        read_bin_q  <= read_bin_q + 3'd1;
        read_gray_q <= (read_bin_q + 3'd1) ^ ((read_bin_q + 3'd1) >> 1);
      end
    end
  end

  assign valid_o = read_gray_q != write_gray_sync_q;
  assign rdata_o = memory_q[read_bin_q[1:0]];

endmodule
