// Harness that strobes the model's comparator, noise off, on differential inputs read from a file.

`timescale 1ns / 1ps

module tb_comparator;

  real  vdiff = 0.0;
  real  quiet = 0.0;
  logic strobe = 1'b0;
  logic comp;

  mosnib_comparator comparator (.vdiff, .vnoise(quiet), .strobe, .comp);

  // Each line of +inputs holds one inp - inn in volts; each line of +decisions
  // repeats it with the decision.
  string inputs_path;
  string decisions_path;
  string line;
  int    source, sink, count;
  real   level;

  initial begin
    if (!$value$plusargs("inputs=%s", inputs_path)) $fatal(1, "missing plusarg +inputs");
    if (!$value$plusargs("decisions=%s", decisions_path)) $fatal(1, "missing plusarg +decisions");
    source = $fopen(inputs_path, "r");
    if (source == 0) $fatal(1, "cannot read %s", inputs_path);
    sink = $fopen(decisions_path, "w");
    if (sink == 0) $fatal(1, "cannot write %s", decisions_path);

    count = 0;
    while ($fgets(line, source) > 0) begin
      if ($sscanf(line, "%f", level) != 1) $fatal(1, "%s: no input in %s", inputs_path, line);
      vdiff = level;
      #10 strobe = 1'b1;
      #10 $fdisplay(sink, "%.9e %0d", level, comp);
      strobe = 1'b0;
      count++;
    end
    $fclose(source);
    $fclose(sink);
    $display("decisions = %0d", count);
    $finish;
  end

endmodule
