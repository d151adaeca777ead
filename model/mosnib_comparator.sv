// Comparator of the real-number model: a decision on its differential input with an offset and noise.

`timescale 1ns / 1ps

module mosnib_comparator (
  input  real  vdiff,                    // inp - inn, V
  input  real  vnoise,                   // input-referred noise of this decision, V
  input  logic strobe,
  output logic comp
);

  // The offset is added to inp - inn, so the transistors' trip point t gives
  // vos = -t.
  real  vos;
  logic decision;

  initial begin
    vos = mosnib_plusargs::real_arg("vos");
    comp = 1'b0;
  end

  always @(posedge strobe) begin
    decision = vdiff + vos + vnoise > 0.0;
    #2 comp = decision;
  end

endmodule
