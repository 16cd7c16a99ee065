// a flop whose delayed_RESET_B appears in no timing check
module toy_dffr (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;

	toy_udp (Q, notifier, delayed_CLK, delayed_D, delayed_RESET_B);

	specify
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify

endmodule
