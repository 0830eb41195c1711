// rx_model_tb: iris_rx on every input pair, and behind iris_tx with the driver enabled and released
`timescale 1ns / 1ps

module rx_model_tb;
  reg padp, padn, a, en;
  wire y, lane_p, lane_n, lane_y;
  integer i;

  iris_rx rx (.PADP(padp), .PADN(padn), .IB(), .Y(y), .VDD(), .VSS());

  iris_tx tx (.A(a), .EN(en), .IB(), .PADP(lane_p), .PADN(lane_n), .VDD(), .VSS(), .IOVDD());
  iris_rx lane_rx (.PADP(lane_p), .PADN(lane_n), .IB(), .Y(lane_y), .VDD(), .VSS());

  initial begin
    for (i = 0; i < 4; i = i + 1) begin
      {padp, padn} = i;
      #5 $display("rx PADP=%b PADN=%b Y=%b", padp, padn, y);
    end

    for (i = 0; i < 4; i = i + 1) begin
      {en, a} = i;
      #5 $display("lane EN=%b A=%b Y=%b", en, a, lane_y);
    end
    $finish;
  end
endmodule
