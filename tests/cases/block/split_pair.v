// The last latch takes its true rail from one latch and its false rail from another.
module split_pair (CLK, a_T, a_F, b_T, b_F, out, q_F, r_F);
  input CLK, a_T, a_F, b_T, b_F;
  output out, q_F, r_F;
  wire p0_Q_T, p0_Q_F, n0_Q_T, n1_Q_T, n1_Q_F, p1_Q_T, nand_Y;

  dr_platch_1 p0 (.CLK(CLK), .D_T(a_T), .D_F(a_F), .Q_T(p0_Q_T), .Q_F(p0_Q_F));
  dr_nlatch_1 n0 (.CLK(CLK), .D_T(p0_Q_T), .D_F(p0_Q_F), .Q_T(n0_Q_T), .Q_F(r_F));
  dr_nlatch_1 n1 (.CLK(CLK), .D_T(b_T), .D_F(b_F), .Q_T(n1_Q_T), .Q_F(n1_Q_F));
  dr_platch_1 p1 (.CLK(CLK), .D_T(n0_Q_T), .D_F(n1_Q_F), .Q_T(p1_Q_T), .Q_F(q_F));
  sky130_fd_sc_hd__nand2_1 nand (.A(n1_Q_T), .B(p1_Q_T), .Y(nand_Y));
  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(CLK), .D(nand_Y), .Q(out));
endmodule
