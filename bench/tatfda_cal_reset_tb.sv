`timescale 1ns/1ps

module tatfda_cal_reset_tb;

  localparam real LIMIT_NS = 200000.0;

  int  unknown [3];
  int  wrong [3];
  real last_unknown [3];
  bit  [2:0] finished;

  // rst_n driven high over unknown registers, then asserted
  tatfda_cal_reset_run #(.MODE(0), .ASSERT_NS(1060.0)) high_then_low (
    .unknown(unknown[0]), .wrong(wrong[0]), .last_unknown(last_unknown[0]), .finished(finished[0])
  );

  // rst_n from unknown straight to low
  tatfda_cal_reset_run #(.MODE(1), .ASSERT_NS(1160.0)) unknown_then_low (
    .unknown(unknown[1]), .wrong(wrong[1]), .last_unknown(last_unknown[1]), .finished(finished[1])
  );

  // rst_n low from time zero with no edge, as the d_cosim harness drives it
  tatfda_cal_reset_run #(.MODE(2), .ASSERT_NS(0.0)) low_from_zero (
    .unknown(unknown[2]), .wrong(wrong[2]), .last_unknown(last_unknown[2]), .finished(finished[2])
  );

  string names [3] = '{"rst_n high, then low at 1060 ns", "rst_n unknown, then low at 1160 ns",
                       "rst_n low from time zero"};
  int total = 0;
  int failures = 0;

  initial begin
    fork
      wait (&finished);
      #(LIMIT_NS);
    join_any

    for (int i = 0; i < 3; i++) begin
      if (!finished[i]) $fatal(1, "%s: no calibration finished within %0.0f ns", names[i], LIMIT_NS);
      $display("%s: outputs last unknown at %0.1f ns, %0d unknown bits after two clocks, %0d wrong in reset",
               names[i], last_unknown[i], unknown[i], wrong[i]);
      total += unknown[i];
      failures += wrong[i];
    end
    $display("unknown_outputs = %0d", total);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

module tatfda_cal_reset_run #(
  parameter int  MODE = 0,
  parameter real ASSERT_NS = 0.0
) (
  output int  unknown,
  output int  wrong,
  output real last_unknown,
  output bit  finished
);

  localparam real PERIOD = 250.0;
  localparam real WINDOW_NS = 2 * PERIOD;
  localparam real RELEASE_NS = 4 * PERIOD + 30.0;
  localparam real BIAS_NS = 1500.0;
  localparam int  RUN_CYCLES = 120;
  localparam int  HOLD_CYCLES = 8;

  // declaration values raise no event, so mode 2 never shows a falling rst_n
  logic       clk = MODE == 2 ? 1'b0 : 1'bx;
  logic       rst_n = MODE == 2 ? 1'b0 : 1'bx;
  logic       bias_ok = MODE == 2 ? 1'b0 : 1'bx;
  logic       dout = MODE == 2 ? 1'b0 : 1'bx;
  logic [5:0] trim;
  logic [6:0] therm;
  logic       cal, s_rst, shift, comp_clk, cal_done;

  tatfda_cal dut (.*);

  bit counting = 1'b0;
  bit stopped = 1'b0;
  int strobes = 0;

  initial begin
    unknown = 0;
    wrong = 0;
    last_unknown = -1.0;
    finished = 1'b0;
  end

  function automatic int unknown_bits();
    logic [17:0] outputs = {trim, therm, cal, s_rst, shift, comp_clk, cal_done};
    int count = 0;
    for (int i = 0; i < 18; i++)
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  task automatic sample();
    int bits = unknown_bits();
    if (stopped || bits == 0) return;
    last_unknown = $realtime;
    if (counting) unknown += bits;
  endtask

  always @(posedge clk or negedge clk) sample();
  always @(trim or therm or cal or s_rst or shift or comp_clk or cal_done) sample();

  // known outputs in reset must be those of the start code, closed loop
  always @(posedge clk or negedge clk)
    if (counting && !stopped && rst_n === 1'b0 && unknown_bits() == 0 &&
        {trim, therm, cal, s_rst, shift, comp_clk, cal_done} !== {6'd32, 7'b0001111, 5'b00000}) begin
      wrong++;
      $display("fail: %m: in reset trim %0d, therm %b, cal %b, s_rst %b, shift %b, comp_clk %b, cal_done %b",
               trim, therm, cal, s_rst, shift, comp_clk, cal_done);
    end

  // clock
  initial begin
    if (MODE != 2) #40 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // a decision pattern with both levels
  always @(posedge comp_clk) begin
    dout = strobes % 3 == 1;
    strobes++;
  end

  initial begin
    if (MODE != 2) begin
      #60;
      bias_ok = 1'b0;
      dout = 1'b0;
      if (MODE == 0) rst_n = 1'b1;
      #(ASSERT_NS - 60.0) rst_n = 1'b0;
    end

    #(WINDOW_NS) counting = 1'b1;
    #(RELEASE_NS - WINDOW_NS) rst_n = 1'b1;
    #(BIAS_NS) bias_ok = 1'b1;

    for (int cycle = 0; cycle < RUN_CYCLES && cal_done !== 1'b1; cycle++)
      @(posedge clk);
    if (cal_done === 1'b1) begin
      repeat (HOLD_CYCLES) @(posedge clk);
      finished = 1'b1;
    end
    stopped = 1'b1;
  end

endmodule
