module pair (A, CLK, RESET_B, Q);
  input A, CLK, RESET_B;
  output Q;

  wire a_n;

  sg13g2_inv_1 first (.A(A), .Y(a_n));
  sg13g2_dfrbp_1 \store[0] (.CLK(CLK), .D(a_n), .RESET_B(RESET_B), .Q(Q));
  nokit_buf_1 drive (.A(a_n), .X());
endmodule
