`timescale 1ns/1ps
`celldefine
module udpix_hitlatch_1 (Q, HIT, RESET_B);
  output Q;
  input HIT, RESET_B;
  reg Q;

  always @*
    if (!RESET_B)
      Q = 1'b0;
    else if (HIT)
      Q = 1'b1;
endmodule
`endcelldefine
