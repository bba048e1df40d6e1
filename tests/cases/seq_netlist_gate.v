module ps_pmseq (CLAMP, CLK, HDR_OFF, PD, RST_N);
 input CLK;
 sg13g2_buf_2 clkbuf_0_gated_clock (.A(gated_clock),
    .X(clknet_0_gated_clock));
 sg13g2_and2_1 \clock_gate/_0_  (.A(CLK),
    .B(clock_enable),
    .X(gated_clock));
 sg13g2_nand2_1 _5_ (.Y(clock_enable),
    .A(RST_N),
    .B(header_q));
endmodule
