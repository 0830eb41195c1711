// iris_tx: a released pair (EN low) reads high at both pads, as the far-end termination holds it
`timescale 1ns / 1ps

module iris_tx (A, EN, IB, PADP, PADN, VDD, VSS, IOVDD);
  input A;
  input EN;
  inout IB;
  output PADP;
  output PADN;
  inout VDD;
  inout VSS;
  inout IOVDD;

  assign PADP = A | !EN;
  assign PADN = !A | !EN;

  // (rise, fall) from lib/iris_tt.lib, the table entry at slew 0.1 ns and load 0.6 pF
  specify
    (A => PADP) = (0.2420, 0.2777);
    (A => PADN) = (0.2389, 0.2553);
    if (!A) (EN => PADP) = (0.2927, 2.1984);
    if (A) (EN => PADN) = (0.2940, 2.2195);
  endspecify
endmodule
