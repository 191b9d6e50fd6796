// Both inputs of the NAND are on the same true rail.
module tied (CLK, a_T, a_F, out, q_T, q_F);
  input CLK, a_T, a_F;
  output out, q_T, q_F;
  wire p0_Q_T, p0_Q_F, n0_Q_T, n0_Q_F, nand_Y;

  dr_platch_1 p0 (.CLK(CLK), .D_T(a_T), .D_F(a_F), .Q_T(p0_Q_T), .Q_F(p0_Q_F));
  dr_nlatch_1 n0 (.CLK(CLK), .D_T(p0_Q_T), .D_F(p0_Q_F), .Q_T(n0_Q_T), .Q_F(n0_Q_F));
  dr_platch_1 p1 (.CLK(CLK), .D_T(n0_Q_T), .D_F(n0_Q_F), .Q_T(q_T), .Q_F(q_F));
  sky130_fd_sc_hd__nand2_1 nand (.A(n0_Q_T), .B(n0_Q_T), .Y(nand_Y));
  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(CLK), .D(nand_Y), .Q(out));
endmodule
