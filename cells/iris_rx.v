// iris_rx: Y follows PADP while the pair is complementary
`timescale 1ns / 1ps

module iris_rx (PADP, PADN, IB, Y, VDD, VSS);
  input PADP;
  input PADN;
  inout IB;
  output Y;
  inout VDD;
  inout VSS;

  assign Y = PADP;

  // (rise, fall) from lib/iris_tt.lib, the table entry at slew 0.1 ns and load 0.02 pF
  specify
    (PADP => Y) = (0.2820, 0.3553);
    (PADN => Y) = (0.2820, 0.3553);
  endspecify
endmodule
