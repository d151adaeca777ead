// Wrapper of sar_logic for ngspice's d_cosim, with one input vector and two output vectors.

`timescale 1ps / 1ps

// The Icarus shim carries at most 32 bits a port, so the outputs are split
// into the code and the controls.
module sar_cosim (
  input  logic [3:0]  in,       // clk, rst_n, range_sel, comp
  output logic [9:0]  code,     // dout
  output logic [26:0] control   // done, track_h, track_l, top_on, latch_clk, up, dn, up_dummy, dn_dummy
);

  sar_logic logic_core (
    .clk       (in[3]),
    .rst_n     (in[2]),
    .range_sel (in[1]),
    .comp      (in[0]),
    .dout      (code),
    .done      (control[26]),
    .track_h   (control[25]),
    .track_l   (control[24]),
    .top_on    (control[23]),
    .latch_clk (control[22]),
    .up        (control[21:12]),
    .dn        (control[11:2]),
    .up_dummy  (control[1]),
    .dn_dummy  (control[0])
  );

endmodule
