// iris_rx: Y follows PADP on a complementary pair, and is x with both inputs equal (a released or unpowered TX pair), where the cell holds no defined level
`timescale 1ns / 1ps

module iris_rx (PADP, PADN, IB, Y, VDD, VSS);
  input PADP;
  input PADN;
  inout IB;
  output Y;
  inout VDD;
  inout VSS;

  assign Y = (PADP ^ PADN) ? PADP : 1'bx;

  // (rise, fall) from lib/iris_tt.lib, the table entry at slew 0.1 ns and load 0.02 pF
  specify
    (PADP => Y) = (0.2820, 0.3553);
    (PADN => Y) = (0.2820, 0.3553);
  endspecify
endmodule
