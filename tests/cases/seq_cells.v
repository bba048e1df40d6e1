`timescale 1ns/10ps
`celldefine
module case_dff_r (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	wire r;
	not (r, delayed_RESET_B);
	case_udp_dff_r (q, notifier, delayed_CLK, delayed_D, r);
	buf (Q, q);
	specify
		(negedge RESET_B => (Q +: 1'b0)) = (0.0,0.0);
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
`endcelldefine
