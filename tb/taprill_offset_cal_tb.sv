// Offset calibration against tables of slicer trip points, whose final codes must follow the trim rule
`timescale 1ns / 1ps
module taprill_offset_cal_tb
  import taprill_pkg::*;
;

  logic          clk = 1'b0;
  logic          rst_n = 1'b1;
  logic          start = 1'b0;
  logic          done;
  logic [Flags-1:0] flag;
  logic          request_valid;
  read_request_t request;
  logic          result_valid = 1'b0;
  read_result_t  result = '0;
  logic          update;
  logic [7:0]    update_addr;
  logic [31:0]   update_data, update_mask;

  taprill_offset_cal dut (
    .clk_i (clk), .rst_ni (rst_n), .start_i (start), .abort_i (1'b0), .done_o (done), .flag_o (flag),
    .codes_i ('0), .request_valid_o (request_valid), .request_o (request), .request_ready_i (1'b1),
    .result_valid_i (result_valid), .result_i (result),
    .update_o (update), .update_addr_o (update_addr), .update_data_o (update_data), .update_mask_o (update_mask)
  );

  always #2.5 clk = ~clk;

  // trip points in mV by sign-magnitude code, rise and fall
  real trip_rise [64];
  real trip_fall [64];
  logic [5:0] trim_rise = '0, trim_fall = '0;

  function automatic real magnitude_step(input int shape, input int m);
    case (shape)
      0:       return 2.0 * m;
      1:       return 1.9 * m + (m >= 16 ? 3.0 : 0.0);           // MSB long
      2:       return 2.1 * m - (m >= 16 ? 1.5 : 0.0);           // MSB short, still rising
      default: return 1.2 * m + 0.04 * m * m;                     // bowed
    endcase
  endfunction

  task automatic fill(input real offset_rise, input real offset_fall, input int shape);
    for (int code = 0; code < 64; code++) begin
      trip_rise[code] = offset_rise + (code >= 32 ? 1.0 : -1.0) * magnitude_step(shape, code % 32);
      trip_fall[code] = offset_fall + (code >= 32 ? 1.0 : -1.0) * magnitude_step(shape, code % 32);
    end
  endtask

  // trim rule, the largest magnitude still at d0 on the side that turns it over
  function automatic int rule(input real trip [64]);
    logic d0;
    int magnitude;
    d0 = trip[0] < 0.0;
    magnitude = 0;
    for (int m = 0; m < 32; m++) if ((trip[(d0 ? 32 : 0) + m] < 0.0) == d0) magnitude = m;
    return (d0 ? 32 : 0) + magnitude;
  endfunction

  // A zero input decides 1 where the trip point is below zero.
  always @(posedge clk) begin
    if (update && update_addr == RegTrim) begin
      trim_rise <= update_data[5:0];
      trim_fall <= update_data[13:8];
    end
  end

  logic [15:0] pending [$];
  logic [15:0] decisions;

  always @(posedge clk) begin
    result_valid <= 1'b0;
    if (request_valid) begin
      for (int i = 0; i < 8; i++) begin
        decisions[2 * i]     = trip_rise[trim_rise] < 0.0;
        decisions[2 * i + 1] = trip_fall[trim_fall] < 0.0;
      end
      pending.push_back(decisions);
    end
    if (pending.size() > 0 && ($time / 5) % 3 == 0) begin
      result_valid <= 1'b1;
      result.data  <= pending.pop_front();
      result.lost  <= 1'b0;
    end
  end

  int failures = 0;
  int cases = 0;
  logic [Flags-1:0] flag_seen = '0;
  logic             done_seen = 1'b0;

  always @(posedge clk) begin
    if (start) begin
      flag_seen <= '0;
      done_seen <= 1'b0;
    end else begin
      flag_seen <= flag_seen | flag;
      done_seen <= done_seen | done;
    end
  end

  task automatic run(input real offset_rise, input real offset_fall, input int shape);
    int want_rise, want_fall;
    fill(offset_rise, offset_fall, shape);
    want_rise = rule(trip_rise);
    want_fall = rule(trip_fall);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(negedge clk);
    while (!done_seen) @(negedge clk);
    cases = cases + 1;
    if (trim_rise != 6'(want_rise) || trim_fall != 6'(want_fall)
        || flag_seen[FlagTrimRise] != (want_rise % 32 == 31) || flag_seen[FlagTrimFall] != (want_fall % 32 == 31)) begin
      failures = failures + 1;
      $display("FAIL offsets %0.1f %0.1f shape %0d: codes %0d %0d flags %b %b, rule %0d %0d",
               offset_rise, offset_fall, shape, trim_rise, trim_fall, flag_seen[FlagTrimRise], flag_seen[FlagTrimFall],
               want_rise, want_fall);
    end
    repeat (4) @(negedge clk);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    for (int shape = 0; shape < 4; shape++) begin
      run(-11.0, 7.0, shape);
      run(0.3, -0.3, shape);
      run(-30.5, 44.0, shape);
      run(61.5, -62.5, shape);
      run(-80.0, 80.0, shape);
      run(15.9, -16.1, shape);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
