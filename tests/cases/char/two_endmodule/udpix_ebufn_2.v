`timescale 1ns/1ps
`celldefine
module udpix_ebufn_2 (Z, A, TE_B);
  output Z;
  input A, TE_B;

  bufif0 (Z, A, TE_B);
endmodule

module udpix_ebufn_2_spare (Z, A);
  output Z;
  input A;

  buf (Z, A);
endmodule
`endcelldefine
