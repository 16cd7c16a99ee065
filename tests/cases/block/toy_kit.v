// one flop read through delayed nets and one gate with ifnone paths, in the kit's layout
`timescale 1ns/10ps
module toy_dff (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;

	toy_udp (Q, notifier, delayed_CLK, delayed_D);

	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$width (posedge CLK, 0.0, 0, notifier);
	endspecify

endmodule

module toy_and (X, A, B);
	output X;
	input A, B;

	and (X, A, B);

	specify
		ifnone
			(posedge A => (X : A)) = (0.0,0.0);
	endspecify

endmodule
