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

  // RANGE CONTRACT
  // Guards the stimulus, so it counts as no check. RANGE must hold still for
  // 10 ns on each side of its capture edge, the falling edge of cycle 15, which
  // is the last falling edge before top_on rises out of reset.
  localparam real RANGE_WINDOW_NS = 10.0;

  realtime last_fall = -1.0e9;
  realtime range_moves[$];

  always @(negedge clk) last_fall = $realtime;

  always @(range_sel) range_moves.push_back($realtime);

  always @(posedge top_on) begin
    if (rst_n === 1'b1)
      foreach (range_moves[i])
        if (range_moves[i] >= last_fall - RANGE_WINDOW_NS
            && range_moves[i] <= last_fall + RANGE_WINDOW_NS)
          $fatal(1, "testbench: RANGE moved at %0.1f ns, within %0.1f ns of the capture edge at %0.1f ns",
                 range_moves[i], RANGE_WINDOW_NS, last_fall);
    range_moves.delete();
  end
