module sm_seq (CLK,
    HDR_OFF,
    ISO,
    SLEEP);
 input CLK;
 output HDR_OFF;
 output ISO;
 input SLEEP;

 wire _1_;
 wire off_pre;
 wire net1;
 wire clknet_0_CLK;

 sg13g2_buf_2 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_buf_1 input1 (.A(SLEEP),
    .X(net1));
 sg13g2_dfrbpq_2 _2_ (.RESET_B(net1),
    .D(net1),
    .Q(_1_),
    .CLK(clknet_0_CLK));
 sg13g2_nor2_1 _3_ (.A(_1_),
    .B(net1),
    .Y(ISO));
 sg13g2_nor2_2 header_gate (.A(_1_),
    .B(clknet_0_CLK),
    .Y(off_pre));
  assign HDR_OFF = off_pre;
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
