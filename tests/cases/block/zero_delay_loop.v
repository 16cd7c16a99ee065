// a counter top whose nand2 feeds its own input, so it oscillates with no delay once RESET_B rises
module counter (HIT, CLEAR_B, RESET_B, CFG_CLK, CFG_D, CFG_Q, READ_B, BUS);
  input HIT, CLEAR_B, RESET_B, CFG_CLK, CFG_D, READ_B;
  output CFG_Q;
  output [7:0] BUS;

  wire spin;

  sg13g2_nand2_1 ring (.A(spin), .B(RESET_B), .Y(spin));
endmodule
