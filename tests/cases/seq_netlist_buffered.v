module ps_pmseq (CLAMP, CLK, HDR_OFF, PD, RST_N);
 input CLK;
 sg13g2_buf_1 input1 (.A(CLK),
    .X(net1));
 sg13g2_and2_1 \clock_gate/_0_  (.A(net1),
    .B(clock_enable),
    .X(gated_clock));
 sg13g2_dfrbpq_1 \awake_q$_DFF_PN0_  (.RESET_B(RST_N), .D(_0_), .Q(awake_q), .CLK(CLK));
endmodule
