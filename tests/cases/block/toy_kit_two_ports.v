// a scan flop whose timing checks name delayed_D as the delayed copy of both D and SCD
module toy_sdff (Q, CLK, D, SCD);
	output Q;
	input CLK, D, SCD;
	reg notifier;
	wire delayed_D, delayed_CLK;

	toy_udp (Q, notifier, delayed_CLK, delayed_D);

	specify
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, posedge SCD, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify

endmodule
