// toy_kit.v with the endspecify of toy_dff deleted
module toy_dff (Q, CLK, D);
	output Q;
	input CLK, D;
	reg notifier;
	wire delayed_D, delayed_CLK;

	toy_udp (Q, notifier, delayed_CLK, delayed_D);

	specify
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);

endmodule
