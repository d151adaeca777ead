// Reset test: outputs are known from reset on, and at their reset values under reset.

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

  // RESET STATE
  // Top-plate switch closed, input legs open, every plate driven to VREFN,
  // latch in reset, DONE low and DOUT at 0.
  localparam logic [36:0] RESET_STATE = {10'd0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0,
                                         10'd0, 10'h3ff, 1'b0, 1'b1};
  localparam real RESET_SETTLE_NS = 1.0;  // asynchronous clear, gate delays included

  logic [36:0] wrong = '0;
  int          reset_samples = 0;
  realtime     reset_fell = 1.0e9;

  always @(negedge rst_n) reset_fell = $realtime;

  task automatic sample();
    for (int i = 0; i < 37; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    samples++;
    if (rst_n === 1'b0 && $realtime - reset_fell >= RESET_SETTLE_NS) begin
      for (int i = 0; i < 37; i++)
        if (outputs[i] !== RESET_STATE[i] && !wrong[i]) begin
          wrong[i] = 1'b1;
          $display("wrong reset value at %0.1f ns: output bit %0d is %b, not %b",
                   $realtime, i, outputs[i], RESET_STATE[i]);
        end
      reset_samples++;
    end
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
  // in cycle 9 with RANGE = 0 and one in cycle 1 with RANGE = 1. RANGE moves
  // 20 ns after a rising edge early in a conversion, far from its capture edge.
  initial begin
    range_sel = 1'b1;
    #1 rst_n = 1'b0;
    #1 watching = 1;
    sample();
    #9 rst_n = 1'b1;
    run_cycles(16 * CONVERSIONS + 2);

    @(negedge top_on);
    #20 range_sel = 1'b0;
    run_cycles(5);
    #30 rst_n = 1'b0;
    run_cycles(3);
    #80 rst_n = 1'b1;
    run_cycles(16 * CONVERSIONS);

    @(posedge top_on);
    #20 range_sel = 1'b1;
    run_cycles(1);
    #20 rst_n = 1'b0;
    run_cycles(2);
    #20 rst_n = 1'b1;
    run_cycles(16 * CONVERSIONS);

    $display("samples = %0d", samples);
    $display("reset_samples = %0d", reset_samples);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("wrong_reset_values = %0d", $countones(wrong));
    $finish(0);
  end

endmodule
