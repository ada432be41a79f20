// Testbench for the ocd_dbuf_1 model
`timescale 1ns/10ps
module tb_ocd_dbuf_1;

	parameter STEP = 5;

	reg clk;
	reg a;
	wire z;

	ocd_dbuf_1 dut (.Z(z), .CLK(clk), .A(a));

	`include "check.vh"

	initial begin
		clk = 0;
		a = 0;
		#STEP;

		// precharge, inputs moving
		check("precharge_a0", z, 0);
		a = 1; #STEP check("precharge_a1", z, 0);
		a = 0; #STEP check("precharge_a0_again", z, 0);
		a = 1'bx; #STEP check("precharge_ax", z, 0);
		a = 1'bz; #STEP check("precharge_az", z, 0);

		// legal evaluation
		a = 1; #STEP check("legal_before_clk", z, 0);
		clk = 1; #STEP check("legal_rise", z, 1);
		clk = 0; #STEP check("legal_fall", z, 0);

		// precharge after an evaluation
		a = 0; #STEP check("precharge_after_a0", z, 0);
		a = 1; #STEP check("precharge_after_a1", z, 0);

		// function false through evaluate
		a = 0; #STEP;
		clk = 1; #STEP check("false_eval", z, 0);
		#STEP check("false_eval_later", z, 0);

		// late rising input
		a = 1; #STEP check("late_rise", z, 1);
		clk = 0; #STEP check("late_fall", z, 0);

		// illegal falling input
		a = 1; #STEP;
		clk = 1; #STEP check("illegal_rise", z, 1);
		a = 0; #STEP check("illegal_hold", z, 1);
		a = 1; #STEP check("illegal_hold_a1", z, 1);
		a = 0; #STEP check("illegal_hold_a0", z, 1);
		clk = 0; #STEP check("illegal_fall", z, 0);
		clk = 1; #STEP check("illegal_next_eval", z, 0);
		clk = 0; #STEP;

		// unknown input during evaluate
		a = 0; #STEP;
		clk = 1; #STEP;
		a = 1'bx; #STEP check("unknown_ax", z, 1'bx);
		a = 0; #STEP check("unknown_stays", z, 1'bx);
		a = 1; #STEP check("unknown_then_a1", z, 1);
		clk = 0; #STEP check("unknown_fall", z, 0);
		a = 0; #STEP;
		clk = 1; #STEP;
		a = 1'bz; #STEP check("unknown_az", z, 1'bx);
		a = 0; #STEP;
		clk = 0; #STEP check("unknown_az_fall", z, 0);

		// unknown input after Z has risen
		a = 1; #STEP;
		clk = 1; #STEP check("risen_rise", z, 1);
		a = 1'bx; #STEP check("risen_ax", z, 1);
		a = 1'bz; #STEP check("risen_az", z, 1);
		clk = 0; #STEP check("risen_fall", z, 0);

		// unknown input at the rising edge
		a = 1'bx; #STEP;
		clk = 1; #STEP check("edge_ax", z, 1'bx);
		clk = 0; #STEP check("edge_ax_fall", z, 0);

		// unknown clock
		a = 0; #STEP;
		clk = 1'bx; #STEP check("clkx_a0", z, 0);
		a = 1; #STEP check("clkx_a1", z, 1'bx);
		clk = 0; #STEP check("clkx_fall", z, 0);

		report;
		$finish;
	end

endmodule
