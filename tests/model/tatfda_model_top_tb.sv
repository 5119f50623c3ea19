`timescale 1ns/1ps

// the model's top as a chip would use it: calibration from reset, then a closed-loop step
module tatfda_model_top_tb;

  localparam real OFFSET = 1.0e-3;
  localparam real V_U = 0.133e-3;

  real inp = 1.5, inn = 1.5, vcm = 1.5, outp, outn, residual;
  logic clk = 1'b0, rst_n = 1'b0;
  logic [5:0] trim;
  logic cal_done;
  int failures = 0;

  tatfda_model #(.OFFSET(OFFSET), .START_NS(1500.0)) driver (.*);

  always #125 clk = ~clk;

  initial begin
    #1000 rst_n = 1'b1;
    fork
      @(posedge cal_done);
      #20000 begin
        $display("failure: no cal_done within 20 us");
        failures++;
      end
    join_any
    disable fork;

    // trimmed offset at the output, noise gain 2
    #2000 residual = (outp - outn) / 2.0;
    if (residual > 1.1 * V_U || residual < -1.1 * V_U) begin
      $display("failure: code %0d leaves %g mV", trim, residual * 1e3);
      failures++;
    end

    // a 1 V step at the pins gives about -0.99 V at the outputs
    inp = 2.0;
    inn = 1.0;
    #1000;
    if (outp - outn > -0.95 || outp - outn < -1.05) begin
      $display("failure: the step gave %g V", outp - outn);
      failures++;
    end
    $display("model top: code %0d, residual %.4f mV, %0d failures", trim, residual * 1e3, failures);
    $finish;
  end

endmodule
