// Self-checking testbench of sar_logic driving the real-number model of the converter.

`timescale 1ns / 1ps

module tb_mosnib;

  localparam real PI = 3.141592653589793;
  localparam real PERIOD = 125.0;             // 8 MHz
  localparam real SAMPLE_RATE = 500e3;
  localparam int RECORD = 2048;
  localparam int TONE_CYCLES = 983;
  localparam real BACKOFF = 0.944;            // 0.5 dB below full scale
  localparam int MAX_CONVERSIONS = 1 << 18;

  // CLOCK, RESET AND INPUT
  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic range_sel = 1'b0;
  real  vin = 0.0;
  real  dc_level = 0.0;
  real  amplitude = 0.0;
  real  frequency = 0.0;                      // Hz
  bit   clock_held = 1'b0;                    // CLK stays where it is while set

  always #(PERIOD / 2.0) if (!clock_held) clk = ~clk;

  // Rising edges fall on whole nanoseconds, so a coherent sine is exact at every
  // sampling edge.
  always #1 vin = dc_level + amplitude * $sin(2.0 * PI * frequency * $realtime * 1e-9);

  // CONVERTER
  logic       comp, done, track_h, track_l, top_on, latch_clk, up_dummy, dn_dummy;
  logic [9:0] dout, up, dn;

  sar_logic sar (
    .clk, .rst_n, .range_sel, .comp, .dout, .done, .track_h, .track_l, .top_on,
    .latch_clk, .up, .dn, .up_dummy, .dn_dummy
  );

  mosnib_analog analog (
    .vin, .track_h, .track_l, .top_on, .latch_clk, .up, .dn, .up_dummy, .dn_dummy, .comp
  );

  // RESULTS
  int failures = 0;
  int checks = 0;

  function automatic void check(bit ok, string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", message);
    end
  endfunction

  // IDEAL CODE
  function automatic real lsb(bit wide);
    return (wide ? 4.0 : 2.0) * analog.vref / 1024.0;
  endfunction

  // from the input to the top plates
  function automatic real input_gain(bit wide);
    return wide ? analog.alpha / 2.0 : analog.alpha;
  endfunction

  function automatic int ideal_code(bit wide, real level);
    real vs;
    int  code;
    if (wide)
      vs = analog.offset_wide + analog.gain_wide * level + analog.c2_wide * level ** 2
           + analog.c3_wide * level ** 3;
    else
      vs = analog.offset_narrow + analog.gain_narrow * level + analog.c2_narrow * level ** 2
           + analog.c3_narrow * level ** 3;
    code = int'($floor((vs + analog.comparator.vos / input_gain(wide)) / lsb(wide) + 512.0));
    return (code < 0) ? 0 : (code > 1023) ? 1023 : code;
  endfunction

  function automatic real tolerance(bit wide);
    real sigma_top = 0.0;
    if (analog.noise != 0.0) sigma_top = $sqrt(analog.sigma_cmp ** 2 + analog.sigma_ktc ** 2);
    return 1.0 + 4.0 * sigma_top / input_gain(wide) / lsb(wide);
  endfunction

  function automatic string range_name(bit wide);
    return wide ? "wide" : "narrow";
  endfunction

  // CONVERSION TRACKING
  // Our own cycle count, started like the logic's reset synchroniser: the release is
  // taken at a falling edge and the next rising edge starts cycle 0.
  bit   armed = 1'b0;
  bit   running = 1'b0;
  bit   restarted = 1'b0;
  int   cycle = 0;
  int   conversion = -1;
  event cycle_start;

  bit  conv_range   [MAX_CONVERSIONS];        // RANGE at the capture edge before cycle 0
  bit  conv_first   [MAX_CONVERSIONS];        // first conversion after reset
  bit  conv_aborted [MAX_CONVERSIONS];
  bit  conv_done    [MAX_CONVERSIONS];
  bit  conv_dc      [MAX_CONVERSIONS];        // DC input, code checked
  bit  conv_sine    [MAX_CONVERSIONS];
  real conv_vin     [MAX_CONVERSIONS];        // input when top_on fell
  int  conv_code    [MAX_CONVERSIONS];

  bit stimulus_dc = 1'b0;
  bit stimulus_sine = 1'b0;

  always @(negedge rst_n) begin
    if (running && conversion >= 0) conv_aborted[conversion] = 1'b1;
    armed = 1'b0;
    running = 1'b0;
  end

  always @(negedge clk)
    if (rst_n) armed = 1'b1;

  // RANGE is taken at the falling edge of cycle 15, and at every falling edge
  // until the first cycle 0 after reset.
  bit range_taken = 1'b0;

  always @(negedge clk)
    if (!running || cycle == 15) range_taken = range_sel;

  always @(posedge clk) begin
    if (running)
      cycle = (cycle + 1) % 16;
    else if (armed) begin
      running = 1'b1;
      restarted = 1'b1;
      cycle = 0;
    end

    if (running && cycle == 0) begin
      conversion++;
      if (conversion == MAX_CONVERSIONS) begin
        $display("FAIL more than %0d conversions", MAX_CONVERSIONS);
        $finish;
      end
      conv_range[conversion] = range_taken;
      conv_first[conversion] = restarted;
      restarted = 1'b0;
    end

    // DONE of the previous conversion has fallen by now
    if (running && cycle == 1 && conversion > 0 && !conv_aborted[conversion - 1])
      check_done(conversion - 1);

    ->cycle_start;
  end

  function automatic void check_done(int n);
    bit    expected = !conv_first[n] && conv_range[n] == conv_range[n - 1];
    string context_text = conv_first[n] ? "first after reset"
                                        : {"previous ", range_name(conv_range[n - 1])};
    check(conv_done[n] == expected,
          $sformatf("DONE of conversion %0d is %0d, expected %0d (%s range, %s)", n,
                    conv_done[n], expected, range_name(conv_range[n]), context_text));
  endfunction

  // SAMPLING INSTANT
  always @(negedge top_on)
    if (running && conversion >= 0) begin
      check(cycle == 4, $sformatf("top_on fell in cycle %0d", cycle));
      conv_vin[conversion] = vin;
      conv_dc[conversion] = stimulus_dc;
      conv_sine[conversion] = stimulus_sine;
    end

  // DONE AND DOUT
  // DOUT must be still for 60 ns before DONE rises and for 15 cycles after.
  real done_rise = -1e9;
  real dout_change = -1e9;
  real hold_until = -1e9;
  bit  hold_intact = 1'b1;

  bit collecting = 1'b0;
  int collected = 0;
  int record_codes [RECORD];
  int record_first, record_last;

  always @(posedge done) begin
    done_rise = $realtime;
    if (!running || cycle != 15)
      check(1'b0, $sformatf("DONE rose in cycle %0d, outside cycle 15", cycle));
    else begin
      conv_done[conversion] = 1'b1;
      conv_code[conversion] = int'(dout);

      check($realtime - dout_change >= 60.0,
            $sformatf("DOUT changed %.1f ns before DONE of conversion %0d",
                      $realtime - dout_change, conversion));
      checks++;
      hold_until = $realtime + 15.0 * PERIOD;
      hold_intact = 1'b1;

      if (conv_dc[conversion]) begin
        automatic int  expected = ideal_code(conv_range[conversion], conv_vin[conversion]);
        automatic real allowed = tolerance(conv_range[conversion]);
        automatic int  error = int'(dout) - expected;
        check(real'(error) <= allowed && real'(-error) <= allowed,
              $sformatf("%s range, %.6f V: code %0d, expected %0d within %.2f (conversion %0d)",
                        range_name(conv_range[conversion]), conv_vin[conversion], dout,
                        expected, allowed, conversion));
      end

      if (collecting && conv_sine[conversion] && collected < RECORD) begin
        if (collected == 0) record_first = conversion;
        record_last = conversion;
        record_codes[collected] = int'(dout);
        collected++;
      end
    end
  end

  always @(negedge done)
    if (rst_n)
      check($realtime - done_rise > PERIOD - 0.01 && $realtime - done_rise < PERIOD + 0.01,
            $sformatf("DONE high for %.2f ns", $realtime - done_rise));

  // A reset clears DOUT at once, which is not a hold violation.
  always @(dout) begin
    if (rst_n && hold_intact && $realtime < hold_until) begin
      failures++;
      hold_intact = 1'b0;
      $display("FAIL DOUT changed %.1f ns after DONE", $realtime - done_rise);
    end
    if (!rst_n) hold_until = -1e9;
    dout_change = $realtime;
  end

  // STIMULUS
  task automatic wait_cycle(int k);
    @(cycle_start);
    while (!(running && cycle == k)) @(cycle_start);
  endtask

  // Returns 5 ns before the rising edge that starts the next cycle 0.
  task automatic to_boundary();
    wait_cycle(15);
    #(PERIOD - 5.0);
  endtask

  task automatic hold(int count);
    repeat (count) to_boundary();
  endtask

  // The boundary lies after the edge that takes RANGE, so a new range waits one
  // conversion.
  task automatic set_range(bit wide);
    if (range_sel != wide) begin
      range_sel = wide;
      hold(1);
    end
  endtask

  task automatic reset_release();
    repeat (3) @(posedge clk);
    #30 rst_n = 1'b1;                         // while clk is high
  endtask

  // Sets RANGE and a DC input at a boundary and holds them for two conversions.
  task automatic dc_point(bit wide, real level);
    set_range(wide);
    dc_level = level;
    amplitude = 0.0;
    stimulus_dc = 1'b1;
    stimulus_sine = 1'b0;
    hold(2);
  endtask

  // Toggles RANGE at a phase of a conversion, then holds until two conversions
  // have run in the new range.
  task automatic range_change_at(int k, real delay);
    wait_cycle(k);
    #delay;
    range_sel = ~range_sel;
    to_boundary();
    hold(2);
  endtask

  // DC POINTS
  // The first sixteen are the transistor convert bench's, in LSB of their range.
  localparam int BENCH_POINTS = 16;
  localparam bit BENCH_WIDE [BENCH_POINTS] = '{
    1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0
  };
  localparam real BENCH_K [BENCH_POINTS] = '{
    952.3, 72.6, 719.1, 350.9, 838.4, 197.7, 563.2, 470.8,
    896.7, 106.2, 655.4, 391.6, 787.1, 227.8, 553.3, 470.9
  };

  localparam int OWN_POINTS = 12;
  localparam bit OWN_WIDE [OWN_POINTS] = '{0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 1};
  localparam real OWN_LEVEL [OWN_POINTS] = '{
    0.0, 0.0, 0.3991, 0.7983, -0.3996, -0.7991,   // near zero and both ends
    0.45, 0.9, -0.45, -0.9,                       // beyond full scale, clipped
    0.1234, -0.3456
  };

  task automatic dc_points();
    for (int i = 0; i < BENCH_POINTS; i++)
      dc_point(BENCH_WIDE[i], (BENCH_K[i] - 512.0) * lsb(BENCH_WIDE[i]));
    for (int i = 0; i < OWN_POINTS; i++)
      dc_point(OWN_WIDE[i], OWN_LEVEL[i]);
  endtask

  // RANGE CHANGES
  // The input sits where the two ranges give codes 192 apart, so a code converted in
  // the wrong range cannot pass.
  task automatic range_changes();
    // each phase sees both directions of change
    for (int start = 0; start < 2; start++) begin
      dc_point(start != 0, 0.3);
      range_change_at(0, 3.0);                // just after the edge that starts cycle 0
      range_change_at(1, 40.0);
      range_change_at(8, 30.0);
      range_change_at(15, PERIOD / 2.0 - 12.0);  // just outside the 10 ns setup
      range_change_at(15, PERIOD / 2.0 + 12.0);  // just outside the 10 ns hold
      range_change_at(15, PERIOD - 5.0);      // just before cycle 0
    end

    // away and back within one conversion, so the pin never changes at a capture edge
    wait_cycle(2);
    #10 range_sel = ~range_sel;
    wait_cycle(12);
    #10 range_sel = ~range_sel;
    to_boundary();
    hold(1);

    // a pulse across the capture edge, outside its setup and hold: one conversion
    // in the other range
    wait_cycle(15);
    #(PERIOD / 2.0 - 12.0) range_sel = ~range_sel;
    #24 range_sel = ~range_sel;
    to_boundary();
    hold(2);
  endtask

  // RESET IN A CONVERSION
  task automatic reset_in_conversion();
    wait_cycle(9);
    #20 rst_n = 1'b0;
    reset_release();
    to_boundary();
    hold(2);
  endtask

  // CLOCK STOPS
  // CLK is held for 10 us in the high phase of cycle 2, while the plates track, and
  // in the low phase of cycle 9, with the latch strobed. No logic output may move
  // while it is held.
  localparam real STOP_NS = 10_000.0;
  real clock_stopped = 0.0;

  always @(dout or done or track_h or track_l or top_on or latch_clk or up or dn or up_dummy
           or dn_dummy)
    if (clock_held) check(1'b0, $sformatf("logic output moved %.1f ns into a clock stop",
                                          $realtime - clock_stopped));

  task automatic clock_stop_at(int k, real delay);
    wait_cycle(k);
    #delay;
    clock_held = 1'b1;
    clock_stopped = $realtime;
    #STOP_NS clock_held = 1'b0;
    to_boundary();
    hold(1);
  endtask

  task automatic clock_stops();
    dc_point(1'b0, 0.1234);
    clock_stop_at(2, 10.0);
    clock_stop_at(9, PERIOD / 2.0 + 10.0);
  endtask

  // COHERENT SINES
  string out_dir = "build/model";

  task automatic sine(bit wide);
    int    waited = 0;
    int    file;
    string path = $sformatf("%s/codes_%s.txt", out_dir, range_name(wide));

    set_range(wide);
    stimulus_dc = 1'b0;
    stimulus_sine = 1'b1;
    dc_level = 0.0;
    amplitude = BACKOFF * (wide ? 2.0 : 1.0) * analog.vref;
    frequency = SAMPLE_RATE * TONE_CYCLES / RECORD;
    collected = 0;
    collecting = 1'b1;
    while (collected < RECORD && waited < RECORD + 4) begin
      to_boundary();
      waited++;
    end
    collecting = 1'b0;
    stimulus_sine = 1'b0;
    amplitude = 0.0;

    check(collected == RECORD && record_last - record_first == RECORD - 1,
          $sformatf("%s sine: %0d DONE-flagged codes in %0d conversions", range_name(wide),
                    collected, waited));
    file = $fopen(path, "w");
    check(file != 0, $sformatf("cannot write %s", path));
    if (file != 0) begin
      for (int i = 0; i < collected; i++) $fdisplay(file, "%0d", record_codes[i]);
      $fclose(file);
    end
  endtask

  // POINTS FROM A FILE
  // A line holds the range, the input and, if wanted, a code. Each output line adds
  // the model's code and its top plates in the last cycle with the drivers at the
  // given code (the model's own without one) and at one code above.
  task automatic points(string points_path, string codes_path);
    int         source, sink, wide, given, code;
    real        level;
    string      line;
    logic [9:0] at;

    source = $fopen(points_path, "r");
    check(source != 0, $sformatf("cannot read %s", points_path));
    sink = $fopen(codes_path, "w");
    check(sink != 0, $sformatf("cannot write %s", codes_path));
    if (source == 0 || sink == 0) return;

    while ($fgets(line, source) > 0) begin
      if ($sscanf(line, "%d %f", wide, level) != 2) continue;
      if ($sscanf(line, "%d %f %d", wide, level, given) != 3) given = -1;
      dc_point(wide != 0, level);
      check(conv_done[conversion],
            $sformatf("no DONE-flagged code for %s range, %.6f V", range_name(wide != 0), level));
      code = conv_done[conversion] ? conv_code[conversion] : -1;
      at = 10'((given >= 0) ? given : code);
      $fdisplay(sink, "%0d %.9f %0d %.9e %.9e", wide, level, code, analog.top_plate_at(at),
                analog.top_plate_at((at == 10'd1023) ? at : at + 10'd1));
    end
    $fclose(source);
    $fclose(sink);
  endtask

  // SEQUENCE
  string run = "all";
  string points_path = "";
  string codes_path = "";

  initial begin
    void'($value$plusargs("run=%s", run));
    void'($value$plusargs("out=%s", out_dir));
    void'($value$plusargs("points=%s", points_path));
    void'($value$plusargs("codes=%s", codes_path));

    reset_release();
    to_boundary();

    case (run)
      "all": begin
        dc_points();
        range_changes();
        reset_in_conversion();
        clock_stops();
        dc_point(1'b1, -0.2345);
        sine(1'b0);
        sine(1'b1);
      end
      "sines": begin
        sine(1'b0);
        sine(1'b1);
      end
      "points": points(points_path, codes_path);
      default: check(1'b0, $sformatf("unknown run mode %s", run));
    endcase

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

  // A hang ends without the summary lines, which the benches take as a failed run.
  // The points mode has no limit because its length follows the file.
  initial begin
    #100_000_000;
    if (run != "points") begin
      $display("FAIL the testbench did not finish within 100 ms of simulated time");
      $finish;
    end
  end

endmodule
