module pair (A, CLK, RESET_B, Q);
  input A, CLK, RESET_B;
  output Q;

  wire a_n;

  sg13g2_inv_1 first (.A(A), .Y(a_n));
  sg13g2_dfrbp_1 \store[0] (.CLK(CLK), .D(a_n), .RESET_B(RESET_B), .Q(Q));
  udpix_ebufn_2 drive (.A(a_n), .TE_B(RESET_B), .Z());
endmodule
