// Activity run of the SAR logic for the power estimate.

`timescale 1ns / 1ps

module tb_power;

  localparam real HALF_PERIOD = 62.5;  // 8 MHz
  localparam int  CONVERSIONS = 8;

  `include "sar_logic_harness.svh"

  // COMPARATOR
  // A full-scale sine sampled at the conversion rate gives typical code activity.
  real input_code = 512.0;

  always @(posedge latch_clk) #12 comp = input_code > real'(up);

  int conversion = 0;

  always @(negedge top_on) begin
    input_code = 512.0 + 511.0 * $sin(2.0 * 3.14159265 * 0.1234 * conversion);
    conversion++;
  end

  // The window starts at the first conversion and spans whole conversions.
  initial begin
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #20 rst_n = 1'b1;
    @(posedge clk);
    $dumpfile("power.vcd");
    $dumpvars(0, dut);
    repeat (16 * CONVERSIONS) @(posedge clk);
    $dumpoff;
    $finish(0);
  end

endmodule
