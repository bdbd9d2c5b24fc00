module ducat_hitcounter (CLK, RESET_B, HIT, READ, DOUT, OVF);
  input CLK, RESET_B, HIT, READ;
  output [7:0] DOUT;
  output OVF;

  wire clk_root, hit_b, hit_q, hit_qb, clear_b;
  wire sync1, sync1_b, sync2, sync2_b, sync3, sync3_b;
  wire [8:0] t;
  wire [7:0] q;
  wire ovf_d, ovf_b, oe, oe_b;

  // clock root
  ducat_clkbuf_4 clock_root (.A(CLK), .X(clk_root));

  // hit input and hit latch
  // Kit cells stand in for ducat_invguard_1 and ducat_hitlatch_1: two cross-coupled NAND gates, set by hit_b low and
  // reset by clear_b low, so that the set dominates and a hit still high keeps the latch set. clear_b is low while the
  // synchronised copy is high or RESET_B is low.
  sg13g2_inv_1 hit_inverter (.A(HIT), .Y(hit_b));
  sg13g2_nand2_1 hit_latch_set (.A(hit_b), .B(hit_qb), .Y(hit_q));
  sg13g2_nand2_1 hit_latch_hold (.A(hit_q), .B(clear_b), .Y(hit_qb));
  sg13g2_nor2b_1 hit_latch_clear (.A(sync2), .B_N(RESET_B), .Y(clear_b));

  // synchroniser, whose second stage stands in for ducat_det2r_2; T0 is high for one edge interval
  ducat_det2r_1 sync_stage1 (.CLK(clk_root), .D(hit_q), .RESET_B(RESET_B), .Q(sync1), .Q_N(sync1_b));
  ducat_det2r_1 sync_stage2 (.CLK(clk_root), .D(sync1), .RESET_B(RESET_B), .Q(sync2), .Q_N(sync2_b));
  ducat_det2r_1 sync_stage3 (.CLK(clk_root), .D(sync2), .RESET_B(RESET_B), .Q(sync3), .Q_N(sync3_b));
  sg13g2_and2_1 first_toggle (.A(sync2), .B(sync3_b), .X(t[0]));

  // counter, T chained through CO
  ducat_dettog_1 bit0 (.CLK(clk_root), .T(t[0]), .RESET_B(RESET_B), .Q(q[0]), .CO(t[1]));
  ducat_dettog_1 bit1 (.CLK(clk_root), .T(t[1]), .RESET_B(RESET_B), .Q(q[1]), .CO(t[2]));
  ducat_dettog_1 bit2 (.CLK(clk_root), .T(t[2]), .RESET_B(RESET_B), .Q(q[2]), .CO(t[3]));
  ducat_dettog_1 bit3 (.CLK(clk_root), .T(t[3]), .RESET_B(RESET_B), .Q(q[3]), .CO(t[4]));
  ducat_dettog_1 bit4 (.CLK(clk_root), .T(t[4]), .RESET_B(RESET_B), .Q(q[4]), .CO(t[5]));
  ducat_dettog_1 bit5 (.CLK(clk_root), .T(t[5]), .RESET_B(RESET_B), .Q(q[5]), .CO(t[6]));
  ducat_dettog_1 bit6 (.CLK(clk_root), .T(t[6]), .RESET_B(RESET_B), .Q(q[6]), .CO(t[7]));
  ducat_dettog_1 bit7 (.CLK(clk_root), .T(t[7]), .RESET_B(RESET_B), .Q(q[7]), .CO(t[8]));

  // overflow flag, set when the count wraps; ducat_det2r_1 stands in for ducat_det1_1
  sg13g2_or2_1 overflow_hold (.A(OVF), .B(t[8]), .X(ovf_d));
  ducat_det2r_1 overflow_flag (.CLK(clk_root), .D(ovf_d), .RESET_B(RESET_B), .Q(OVF), .Q_N(ovf_b));

  // read strobe; sg13g2_dfrbp_1 stands in for ducat_set2_1
  sg13g2_dfrbp_1 read_strobe (.CLK(clk_root), .D(READ), .RESET_B(RESET_B), .Q(oe), .Q_N(oe_b));

  // read-out
  ducat_coldrv_4 column0 (.A(q[0]), .OE(oe), .Z(DOUT[0]));
  ducat_coldrv_4 column1 (.A(q[1]), .OE(oe), .Z(DOUT[1]));
  ducat_coldrv_4 column2 (.A(q[2]), .OE(oe), .Z(DOUT[2]));
  ducat_coldrv_4 column3 (.A(q[3]), .OE(oe), .Z(DOUT[3]));
  ducat_coldrv_4 column4 (.A(q[4]), .OE(oe), .Z(DOUT[4]));
  ducat_coldrv_4 column5 (.A(q[5]), .OE(oe), .Z(DOUT[5]));
  ducat_coldrv_4 column6 (.A(q[6]), .OE(oe), .Z(DOUT[6]));
  ducat_coldrv_4 column7 (.A(q[7]), .OE(oe), .Z(DOUT[7]));
endmodule
