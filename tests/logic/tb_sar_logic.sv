// Self-checking testbench of the SAR logic with a behavioural comparator.

`timescale 1ns / 1ps

module tb_sar_logic;

  localparam real HALF_PERIOD = 62.5;  // 8 MHz
  localparam real DECISION_NS = 12.0;  // comparator decides inside 15 ns
  localparam real EDGE_NS     = 1.0;   // done follows its clock edge within this
  localparam real SETUP_NS    = 50.0;  // dout stable before done rises
  localparam real HOLD_NS     = 1000.0;  // and after it rises
  localparam real STOP_NS     = 10000.0;  // each clock stop
  localparam real RANGE_MARGIN_NS = 12.0;  // RANGE change to its capture edge, 10 ns allowed

  // DUT
  `include "sar_logic_harness.svh"

  // COUNTS
  int passed = 0;
  int cycle = -1;  // -1 under reset and until the first conversion starts
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns, cycle %0d: %s", $realtime, cycle, what);
    end
  endtask

  // BEHAVIOURAL COMPARATOR
  // The comparator output is unknown while the latch decides, so a read at
  // the wrong time spoils the code instead of passing unnoticed.
  real        input_code = 0.5;  // input in LSB, offset binary
  bit         use_pattern = 0;
  bit [9:0]   pattern;           // decisions for bits 9 down to 0
  int         strobe_count;

  function automatic int dac_code();
    return int'(up);
  endfunction

  bit decision;

  always @(posedge latch_clk) begin
    if (use_pattern) decision = pattern[9 - strobe_count];
    else             decision = input_code > real'(dac_code());
    strobe_count++;
    comp = 1'bx;
    #(DECISION_NS) comp = decision;
  end

  // REFERENCE SEQUENCE
  int       start_edges = -1;      // rising edges left before cycle 0
  bit       range_taken;           // RANGE at the last capture edge
  bit       range_conv;            // range the logic should be using
  bit       range_prev;
  bit       first_conv;
  bit       expect_valid;
  bit       prev_valid;            // the conversion that ended at cycle 15
  bit [9:0] expect_code;
  bit       comp_at_edge;
  int       done_pulses = 0;
  bit [9:0] last_code;

  event cycle_start;

  always @(negedge rst_n) begin
    cycle        = -1;
    start_edges  = -1;
    expect_valid = 0;
    #1;
    check(rst_n !== 1'b0 || reset_outputs(), "reset state within 1 ns of rst_n falling");
  end

  always @(posedge rst_n) begin
    // Release with clk high is seen at the next falling edge, so the next
    // rising edge is cycle 0; release with clk low costs one more cycle.
    start_edges = clk ? 1 : 2;
    first_conv  = 1;
  end

  function automatic bit reset_outputs();
    return top_on === 1'b1 && track_h === 1'b0 && track_l === 1'b0
        && up === 10'd0 && dn === 10'h3ff && up_dummy === 1'b0 && dn_dummy === 1'b1
        && latch_clk === 1'b0 && done === 1'b0 && dout === 10'd0;
  endfunction

  // RANGE is taken at the falling edge of cycle 15, and at the release edge
  // while cycle 0 is still to come.
  always @(negedge clk)
    if (cycle == 15 || start_edges > 0) range_taken = range_sel;

  always @(posedge clk) begin
    comp_at_edge = comp;
    if (start_edges > 0) begin
      start_edges--;
      if (start_edges == 0) cycle = 0;
    end else if (cycle >= 0) begin
      cycle = (cycle + 1) % 16;
    end

    if (cycle == 0) begin
      prev_valid   = expect_valid;
      expect_valid = !first_conv && (range_taken == range_prev);
      range_conv   = range_taken;
      range_prev   = range_taken;
      first_conv   = 0;
    end else if (cycle == 5) begin
      expect_code  = 10'b10_0000_0000;
      strobe_count = 0;
    end else if (cycle >= 6) begin
      expect_code[15 - cycle] = comp_at_edge;
      if (cycle < 15) expect_code[14 - cycle] = 1'b1;
    end

    #2;
    if (cycle < 0) begin
      check(reset_outputs(), "reset state held at rising edge");
    end else begin
      check(top_on === (cycle <= 3), "top_on after rising edge");
      check(track_h === (cycle <= 4), "track_h after rising edge");
      check(track_l === (cycle <= 4 && !range_conv), "track_l after rising edge");
      check(latch_clk === 1'b0, "latch_clk low after rising edge");
      check(done === (cycle == 0 && prev_valid), "done after rising edge");
      if (cycle <= 4) begin
        if (range_conv)
          check(up === 10'b01_0000_0000 && dn === 10'b00_1111_1111
                && up_dummy === 1'b0 && dn_dummy === 1'b1,
                "1.6 Vpp track: b9 floats, b8 at +1, rest at -1");
        else
          check(up === 10'd0 && dn === 10'd0 && up_dummy === 1'b0 && dn_dummy === 1'b0,
                "0.8 Vpp track: every driver floats");
      end else begin
        check(up === expect_code && dn === ~expect_code, "drivers follow the trial code");
        check(up_dummy === 1'b0 && dn_dummy === 1'b1, "dummy at -1 while converting");
      end
      if (cycle == 15) begin
        check(dout === expect_code, "dout holds all ten decided bits");
        last_code = dout;
      end
      ->cycle_start;
    end
  end

  always @(negedge clk) begin
    #2;
    if (cycle < 0) begin
      check(reset_outputs(), "reset state held at falling edge");
    end else begin
      check(track_h === (cycle <= 3), "track_h after falling edge");
      check(track_l === (cycle <= 3 && !range_conv), "track_l after falling edge");
      check(latch_clk === (cycle >= 5 && cycle <= 14), "latch_clk strobes cycles 5 to 14");
      check(top_on === (cycle <= 3), "top_on after falling edge");
      check(done === (cycle == 15 && expect_valid), "done after falling edge");
    end
  end

  // DONE TIMING
  // A receiver captures dout on the rising edge of done, so dout must be
  // stable around it. An asynchronous reset may clear dout at any time.
  realtime clk_fell = 0.0;
  realtime done_rose = -1.0e9;
  realtime dout_changed = 0.0;
  bit      done_high = 0;

  always @(negedge clk) clk_fell = $realtime;

  always @(dout) begin
    dout_changed = $realtime;
    if (rst_n === 1'b1)
      check($realtime - done_rose >= HOLD_NS, "dout stable 1 us after done rises");
  end

  always @(done) begin
    if (done === 1'b1 && !done_high) begin
      done_high = 1;
      done_rose = $realtime;
      done_pulses++;
      check(clk === 1'b0 && $realtime - clk_fell < EDGE_NS && cycle == 15,
            "done rises at the falling edge of cycle 15");
      check($realtime - dout_changed >= SETUP_NS, "dout stable 50 ns before done rises");
    end else if (done !== 1'b1 && done_high) begin
      done_high = 0;
      check(done === 1'b0 && clk === 1'b0 && $realtime - clk_fell < EDGE_NS && cycle == 0,
            "done falls at the falling edge of cycle 0");
    end
  end

  // Up and down together would short VREFP to VREFN.
  // Checked just after each change, when every bit of the edge has settled.
  always @(up or dn or up_dummy or dn_dummy) begin
    #0.001;
    if (rst_n !== 1'bx) check(((up & dn) === 10'd0) && ((up_dummy & dn_dummy) === 1'b0), "up and dn never both high");
  end

  // CLOCK STOPS
  // No output may move while CLK is held.
  wire [36:0] outputs = {dout, done, track_h, track_l, top_on, latch_clk,
                         up, dn, up_dummy, dn_dummy};

  always @(outputs)
    if (clock_held) check(1'b0, "outputs hold while CLK is stopped");

  task automatic stop_clock(input int target, input real delay, input string label);
    bit [36:0] held;
    wait_cycle(target);
    #(delay);
    held = outputs;
    clock_held = 1'b1;
    #(STOP_NS);
    check(outputs === held, {label, ": outputs unchanged after 10 us"});
    clock_held = 1'b0;
  endtask

  // Guards the stimulus itself, so it counts as no check.
  task automatic expect_phase(input bit level, input string what);
    if (clk !== level) $fatal(1, "testbench: %s", what);
  endtask

  // STEPS
  task automatic wait_cycle(input int target);
    do @(cycle_start); while (cycle != target);
  endtask

  // Just after the falling edge of cycle 15, where done rises.
  task automatic wait_done_edge();
    wait_cycle(15);
    @(negedge clk) #2;
  endtask

  // One conversion of an input between codes, checked against the code.
  task automatic convert(input int code, input bit expect_done, input string label);
    wait_cycle(0);
    use_pattern = 0;
    input_code  = code + 0.5;
    wait_done_edge();
    check(last_code === code[9:0], $sformatf("%s: code %0d read %0d", label, code, last_code));
    check(done === expect_done, $sformatf("%s: done %0d", label, expect_done));
  endtask

  task automatic convert_pattern(input bit [9:0] decisions, input int code, input string label);
    wait_cycle(0);
    use_pattern = 1;
    pattern     = decisions;
    wait_done_edge();
    check(last_code === code[9:0], $sformatf("%s: pattern gives %0d, read %0d", label, code, last_code));
  endtask

  int codes[7] = '{0, 1, 511, 512, 513, 1022, 1023};
  int pulses_before;

  initial begin
    // reset state and first conversion, flagged off
    #1 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    #20 rst_n = 1'b1;
    convert(300, 0, "first conversion after reset");

    // every edge code in the 0.8 Vpp range
    foreach (codes[i]) convert(codes[i], 1, "0.8 Vpp");

    // range changes during conversion and takes effect at the next one
    wait_cycle(8);
    range_sel = 1'b1;
    wait_done_edge();
    check(done === 1'b1, "range change at cycle 8 keeps the conversion under way flagged");
    convert(650, 0, "first conversion after range change");

    foreach (codes[i]) convert(codes[i], 1, "1.6 Vpp");

    // three equal conversions, three pulses
    pulses_before = done_pulses;
    repeat (3) convert(777, 1, "repeated input");
    check(done_pulses - pulses_before == 3, "three done pulses for three equal conversions");

    // comparator patterns for the last bit
    convert_pattern(10'b10_0000_0000, 512, "pattern 512");
    convert_pattern(10'b10_0000_0001, 513, "pattern 513");
    convert_pattern(10'b01_1111_1111, 511, "pattern 511");

    // range change during track is not taken
    wait_cycle(2);
    range_sel = 1'b0;
    wait_cycle(3);
    check(track_l === 1'b0 && up === 10'b01_0000_0000 && dn === 10'b00_1111_1111,
          "range change in cycle 2 leaves the 1.6 Vpp track pattern");
    wait_done_edge();
    check(done === 1'b1, "range change in cycle 2 waits for the next conversion");
    convert(101, 0, "first 0.8 Vpp conversion after the change");
    convert(102, 1, "second 0.8 Vpp conversion");

    // range change 12 ns before the capture edge, at the falling edge of cycle 15,
    // just outside the 10 ns of setup
    wait_cycle(15);
    #(HALF_PERIOD - 2.0 - RANGE_MARGIN_NS) range_sel = 1'b1;
    wait_cycle(0);
    check(track_l === 1'b0 && up === 10'b01_0000_0000, "change 12 ns before the capture edge is taken");
    wait_done_edge();
    check(done === 1'b0, "no done after a change 12 ns before the capture edge");

    // and 12 ns after it, just outside the 10 ns of hold, which waits one more conversion
    #(RANGE_MARGIN_NS - 2.0) range_sel = 1'b0;
    wait_cycle(0);
    check(track_l === 1'b0 && up === 10'b01_0000_0000, "change 12 ns after the capture edge is not taken");
    wait_done_edge();
    check(done === 1'b1, "conversion after a late change is flagged");
    wait_cycle(0);
    check(track_l === 1'b1 && up === 10'd0 && dn === 10'd0, "late change taken one conversion later");
    wait_done_edge();
    check(done === 1'b0, "no done after the late change is taken");
    convert(103, 1, "0.8 Vpp after the capture-edge cases");

    // a 24 ns pulse across the capture edge gives one conversion in the other range
    wait_cycle(15);
    #(HALF_PERIOD - 2.0 - RANGE_MARGIN_NS) range_sel = 1'b1;
    #(2.0 * RANGE_MARGIN_NS) range_sel = 1'b0;
    wait_cycle(0);
    check(track_l === 1'b0 && up === 10'b01_0000_0000, "pulse across the capture edge is taken");
    wait_done_edge();
    check(done === 1'b0, "no done in the pulse's conversion");
    wait_cycle(0);
    check(track_l === 1'b1 && up === 10'd0, "0.8 Vpp again after the pulse");
    wait_done_edge();
    check(done === 1'b0, "no done in the conversion after the pulse");
    convert(104, 1, "0.8 Vpp after the pulse");

    // asynchronous reset in the middle of a conversion, released with clk low
    wait_cycle(9);
    #30 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #80 rst_n = 1'b1;
    expect_phase(1'b0, "release must fall in the low phase");
    convert(400, 0, "first conversion after second reset");
    convert(401, 1, "second conversion after second reset");

    // reset in tracking with RANGE = 1, released with clk high
    wait_cycle(1);
    range_sel = 1'b1;
    wait_cycle(2);
    #20 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #20 rst_n = 1'b1;
    expect_phase(1'b1, "release must fall in the high phase");
    convert(900, 0, "first 1.6 Vpp conversion after third reset");
    convert(901, 1, "second 1.6 Vpp conversion after third reset");

    // CLK held high in tracking and low with the latch strobed
    input_code = 333.5;
    stop_clock(2, 10.0, "clock stop in tracking");
    wait_done_edge();
    check(done === 1'b1 && last_code === 10'd333, "code across the tracking stop");
    input_code = 610.5;
    stop_clock(9, HALF_PERIOD + 10.0, "clock stop mid-conversion");
    wait_done_edge();
    check(done === 1'b1 && last_code === 10'd610, "code across the mid-conversion stop");
    convert(611, 1, "conversion after the clock stops");

    $display("%0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failed);
    $finish(0);
  end

  // Guard against a hang.
  initial begin
    #1ms;
    $display("FAIL: timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $display("failures = %0d", failed + 1);
    $finish(0);
  end

endmodule
