// counter: 8-bit pixel counter of udpixel, structural netlist of placed cells.
// hits set the hit latch while the pixel is unmasked; each rising edge of the
// latch output advances the ripple counter; CLEAR_B re-arms the latch.
// the configuration bits shift in on CFG_CLK: CFG_D -> mask -> enable -> CFG_Q.
// the drivers put the count on BUS while READ_B is low and the pixel is enabled.
// kit cells stand in for library cells not built yet (signoff/pending, block rows).
module counter (HIT, CLEAR_B, RESET_B, CFG_CLK, CFG_D, CFG_Q, READ_B, BUS);
  input HIT, CLEAR_B, RESET_B, CFG_CLK, CFG_D, READ_B;
  output CFG_Q;
  output [7:0] BUS;

  wire hit_in, hit_q, read_te_b, mask_q, mask_q_n, en_q_n;
  wire [7:0] cnt_q, cnt_q_n;

  // configuration chain, stand-ins for udpix_dicefr_1
  sg13g2_dfrbp_1 cfg_mask (.CLK(CFG_CLK), .D(CFG_D), .RESET_B(RESET_B), .Q(mask_q), .Q_N(mask_q_n));
  sg13g2_dfrbp_1 cfg_en (.CLK(CFG_CLK), .D(mask_q), .RESET_B(RESET_B), .Q(CFG_Q), .Q_N(en_q_n));

  // hit gate and read gate, stand-ins for udpix_maj3_1 with C tied low and high
  sg13g2_and2_1 gate_hit (.A(HIT), .B(mask_q_n), .X(hit_in));
  sg13g2_or2_1 gate_read (.A(READ_B), .B(en_q_n), .X(read_te_b));

  // hit latch, set while hit_in is high, cleared while CLEAR_B is low
  udpix_hitlatch_1 hitlatch (.HIT(hit_in), .RESET_B(CLEAR_B), .Q(hit_q));

  // ripple counter, stand-ins for udpix_tffr_1 (D from Q_N)
  sg13g2_dfrbp_1 cnt0 (.CLK(hit_q), .D(cnt_q_n[0]), .RESET_B(RESET_B), .Q(cnt_q[0]), .Q_N(cnt_q_n[0]));
  sg13g2_dfrbp_1 cnt1 (.CLK(cnt_q_n[0]), .D(cnt_q_n[1]), .RESET_B(RESET_B), .Q(cnt_q[1]), .Q_N(cnt_q_n[1]));
  sg13g2_dfrbp_1 cnt2 (.CLK(cnt_q_n[1]), .D(cnt_q_n[2]), .RESET_B(RESET_B), .Q(cnt_q[2]), .Q_N(cnt_q_n[2]));
  sg13g2_dfrbp_1 cnt3 (.CLK(cnt_q_n[2]), .D(cnt_q_n[3]), .RESET_B(RESET_B), .Q(cnt_q[3]), .Q_N(cnt_q_n[3]));
  sg13g2_dfrbp_1 cnt4 (.CLK(cnt_q_n[3]), .D(cnt_q_n[4]), .RESET_B(RESET_B), .Q(cnt_q[4]), .Q_N(cnt_q_n[4]));
  sg13g2_dfrbp_1 cnt5 (.CLK(cnt_q_n[4]), .D(cnt_q_n[5]), .RESET_B(RESET_B), .Q(cnt_q[5]), .Q_N(cnt_q_n[5]));
  sg13g2_dfrbp_1 cnt6 (.CLK(cnt_q_n[5]), .D(cnt_q_n[6]), .RESET_B(RESET_B), .Q(cnt_q[6]), .Q_N(cnt_q_n[6]));
  sg13g2_dfrbp_1 cnt7 (.CLK(cnt_q_n[6]), .D(cnt_q_n[7]), .RESET_B(RESET_B), .Q(cnt_q[7]), .Q_N(cnt_q_n[7]));

  // read-out drivers onto the column bus
  udpix_ebufn_2 rdo0 (.A(cnt_q[0]), .TE_B(read_te_b), .Z(BUS[0]));
  udpix_ebufn_2 rdo1 (.A(cnt_q[1]), .TE_B(read_te_b), .Z(BUS[1]));
  udpix_ebufn_2 rdo2 (.A(cnt_q[2]), .TE_B(read_te_b), .Z(BUS[2]));
  udpix_ebufn_2 rdo3 (.A(cnt_q[3]), .TE_B(read_te_b), .Z(BUS[3]));
  udpix_ebufn_2 rdo4 (.A(cnt_q[4]), .TE_B(read_te_b), .Z(BUS[4]));
  udpix_ebufn_2 rdo5 (.A(cnt_q[5]), .TE_B(read_te_b), .Z(BUS[5]));
  udpix_ebufn_2 rdo6 (.A(cnt_q[6]), .TE_B(read_te_b), .Z(BUS[6]));
  udpix_ebufn_2 rdo7 (.A(cnt_q[7]), .TE_B(read_te_b), .Z(BUS[7]));
endmodule
