// PRBS7 expected bursts, aligned burst checker and mission error and bit counters
module taprill_prbs
  import taprill_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        advance_i,
  output logic [15:0] expected_o,

  input  logic [15:0] received_i,
  input  logic [15:0] compare_i,
  output logic [15:0] error_bits_o,

  input  logic        count_clear_i,
  input  logic        count_i,
  input  logic        count_lost_i,
  output logic [31:0] errors_o,
  output logic [31:0] bits_o
);

  localparam logic [6:0] Seed = 7'h7f;

  // generator, one burst a read in command order
  logic [6:0]  state_q;
  logic [22:0] step;

  assign step       = prbs_burst(state_q);
  assign expected_o = step[15:0];

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni)        state_q <= Seed;
    else if (advance_i) state_q <= step[22:16];
  end

  // aligned checker
  assign error_bits_o = received_i ^ compare_i;

  // counters
  // The error bits are registered, their popcount is registered a cycle later and added in
  // the next, with the clear and the count enables delayed alike, so both counts reach their
  // values exactly two cycles after the burst.
  logic [15:0] error_bits_q;
  logic [4:0]  burst_errors, burst_errors_q;
  logic [1:0]  clear_q, count_q, lost_q;
  logic [27:0] bursts_q;

  always_comb begin
    burst_errors = '0;
    for (int i = 0; i < 16; i++) burst_errors = burst_errors + 5'(error_bits_q[i]);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      error_bits_q   <= '0;
      burst_errors_q <= '0;
      clear_q        <= '0;
      count_q        <= '0;
      lost_q         <= '0;
    end else begin
      error_bits_q   <= error_bits_o;
      burst_errors_q <= burst_errors;
      clear_q        <= {clear_q[0], count_clear_i};
      count_q        <= {count_q[0], count_i};
      lost_q         <= {lost_q[0], count_lost_i};
    end
  end

  // Every burst counts 16 bits, so the bit count is kept in bursts.
  // The upper half of the error count takes a precomputed upper + 1 on a carry out of the
  // lower half. A burst adds at most 16, so two carries are more than 4000 bursts apart and
  // the increment has always settled.
  logic [4:0]  increment;
  logic [16:0] errors_low_sum;
  logic [15:0] errors_low_q, errors_high_q, errors_high_next_q;

  assign increment      = lost_q[1] ? 5'd16 : burst_errors_q;
  assign errors_low_sum = {1'b0, errors_low_q} + 17'(increment);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) errors_high_next_q <= 16'd1;
    else         errors_high_next_q <= errors_high_q + 16'd1;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_low_q  <= '0;
      errors_high_q <= '0;
      bursts_q      <= '0;
    end else if (clear_q[1]) begin
      errors_low_q  <= '0;
      errors_high_q <= '0;
      bursts_q      <= '0;
    end else if (lost_q[1] || count_q[1]) begin
      errors_low_q <= errors_low_sum[15:0];
      if (errors_low_sum[16]) errors_high_q <= errors_high_next_q;
      bursts_q <= bursts_q + 28'd1;
    end
  end

  assign errors_o = {errors_high_q, errors_low_q};
  assign bits_o   = {bursts_q, 4'h0};

endmodule
