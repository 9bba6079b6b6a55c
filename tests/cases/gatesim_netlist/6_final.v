module sequencer (clk,
    rst_n,
    gain_low,
    rst);
 input clk;
 input rst_n;
 input gain_low;
 output rst;

 wire net1;
 wire net2;
 wire net3;
 wire \count[0] ;
 wire _000_;

 sg13g2_buf_1 input1 (.A(rst_n),
    .X(net1));
 sg13g2_buf_2 place2 (.A(net1),
    .X(net2));
 sg13g2_inv_1 _100_ (.A(net1),
    .Y(net3));
 sg13g2_dfrbpq_1 \phase[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(_000_),
    .Q(rst),
    .CLK(clk));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PN0_  (.RESET_B(net2),
    .D(gain_low),
    .Q(\count[0] ),
    .CLK(clk));
 sg13g2_dfrbp_1 \frame_gain_low$_DFFE_PN0P_  (.RESET_B(net2),
    .D(gain_low),
    .Q(_000_),
    .CLK(clk));
 sg13g2_dfrbpq_1 \valid$_DFF_PN0_  (.RESET_B(net3),
    .D(gain_low),
    .CLK(clk));
 sg13g2_tiehi _101_ (.L_HI(_001_));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
