// Signals, instance and clock that every SAR logic testbench shares.
// The including module defines HALF_PERIOD first.

  logic       clk = 1'b0;
  logic       rst_n;
  logic       range_sel = 1'b0;
  logic       comp = 1'b0;
  logic [9:0] dout;
  logic       done, track_h, track_l, top_on, latch_clk;
  logic [9:0] up, dn;
  logic       up_dummy, dn_dummy;

  // Named ports, so that the gate-level netlist binds as the RTL does.
  sar_logic dut (
    .clk, .rst_n, .range_sel, .comp, .dout, .done, .track_h, .track_l,
    .top_on, .latch_clk, .up, .dn, .up_dummy, .dn_dummy
  );

  bit clock_held = 1'b0;  // CLK stays where it is while set

  always #(HALF_PERIOD) if (!clock_held) clk = ~clk;
