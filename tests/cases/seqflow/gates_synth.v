module sm_seq(CLK, SLEEP, ISO, HDR_OFF);
  input CLK;
  wire CLK;
  input SLEEP;
  wire SLEEP;
  output ISO;
  wire ISO;
  output HDR_OFF;
  wire HDR_OFF;
  wire _1_;
  wire off_pre;
  sg13g2_dfrbpq_1 _2_ (
    .CLK(CLK),
    .D(SLEEP),
    .Q(_1_),
    .RESET_B(SLEEP)
  );
  sg13g2_nor2_1 _3_ (
    .A(_1_),
    .B(SLEEP),
    .Y(ISO)
  );
  sg13g2_nor2_2 header_gate (
    .A(_1_),
    .B(CLK),
    .Y(off_pre)
  );
  sg13g2_buf_8 header_driver (
    .A(off_pre),
    .X(HDR_OFF)
  );
endmodule
