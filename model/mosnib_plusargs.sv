// Model parameters from plusargs, each required and echoed as it was read.

`timescale 1ns / 1ps

package mosnib_plusargs;

  // A parameter left at a default would pass every check, so a missing one is fatal.
  function automatic real real_arg(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "missing plusarg +%s", name);
    $display("%s = %.9g", name, value);
    return value;
  endfunction

  function automatic int int_arg(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "missing plusarg +%s", name);
    $display("%s = %0d", name, value);
    return value;
  endfunction

endpackage
