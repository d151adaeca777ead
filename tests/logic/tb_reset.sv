// Reset test: every output of the SAR logic is 0 or 1 from reset onwards.

`timescale 1ns / 1ps

module tb_reset;

  localparam real HALF_PERIOD = 62.5;
  localparam int  CONVERSIONS = 4;

  `include "sar_logic_harness.svh"

  // Alternating decisions exercise both values of every code bit.
  always @(posedge latch_clk) #12 comp = ~comp;

  // MONITOR
  wire [36:0] outputs = {dout, done, track_h, track_l, top_on, latch_clk,
                         up, dn, up_dummy, dn_dummy};
  logic [36:0] unknown = '0;
  bit          watching = 0;
  int          samples = 0;

  task automatic sample();
    for (int i = 0; i < 37; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
  endtask

  always @(outputs) if (watching) sample();

  task automatic run_cycles(input int count);
    repeat (count) begin
      @(posedge clk) #1 sample();
      @(negedge clk) #1 sample();
    end
  endtask

  // STEPS
  // A 10 ns power-up reset with no clock edge in it and RANGE = 1, then a reset
  // in cycle 9 with RANGE = 0 and one in cycle 1 with RANGE = 1.
  initial begin
    range_sel = 1'b1;
    #1 rst_n = 1'b0;
    #1 watching = 1;
    sample();
    #9 rst_n = 1'b1;
    run_cycles(16 * CONVERSIONS + 2);

    range_sel = 1'b0;
    @(negedge top_on);
    run_cycles(5);
    #30 rst_n = 1'b0;
    run_cycles(3);
    #80 rst_n = 1'b1;
    run_cycles(16 * CONVERSIONS);

    range_sel = 1'b1;
    @(posedge top_on);
    run_cycles(1);
    #20 rst_n = 1'b0;
    run_cycles(2);
    #20 rst_n = 1'b1;
    run_cycles(16 * CONVERSIONS);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
