`timescale 1ns/1ps
`celldefine
module udpix_tffr_1 (Q, Q_N, CLK, RESET_B);
  output Q, Q_N;
  input CLK, RESET_B;
  reg Q;

  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      Q <= 1'b0;
    else
      Q <= !Q;

  assign Q_N = !Q;
endmodule
`endcelldefine
