// Testbench for the ocd_dand2_1 model
`timescale 1ns/10ps
module tb_ocd_dand2_1;

	parameter STEP = 5;

	reg clk;
	reg a, b;
	wire z;
	integer code;

	ocd_dand2_1 dut (.Z(z), .CLK(clk), .A(a), .B(b));

	`include "check.vh"

	initial begin
		clk = 0;
		a = 0;
		b = 0;
		#STEP;

		// precharge holds Z low whatever the inputs do
		for (code = 0; code < 4; code = code + 1) begin
			{a, b} = code; #STEP check("precharge", z, 0);
		end

		// every input state through one evaluation
		for (code = 0; code < 4; code = code + 1) begin
			{a, b} = code; #STEP;
			clk = 1; #STEP check("evaluate", z, a & b);
			#STEP check("evaluate_later", z, a & b);
			clk = 0; #STEP check("precharge_after", z, 0);
		end

		// late rising inputs, either order
		a = 0; b = 0; #STEP;
		clk = 1; #STEP check("late_none", z, 0);
		a = 1; #STEP check("late_a_alone", z, 0);
		b = 1; #STEP check("late_b_then", z, 1);
		clk = 0; #STEP check("late_fall", z, 0);
		a = 0; b = 0; #STEP;
		clk = 1; #STEP;
		b = 1; #STEP check("late_b_alone", z, 0);
		a = 1; #STEP check("late_a_then", z, 1);
		clk = 0; #STEP check("late_fall_again", z, 0);

		// illegal falling inputs leave Z high until CLK falls
		a = 1; b = 1; #STEP;
		clk = 1; #STEP check("illegal_rise", z, 1);
		a = 0; #STEP check("illegal_a_falls", z, 1);
		b = 0; #STEP check("illegal_b_falls", z, 1);
		clk = 0; #STEP check("illegal_fall", z, 0);
		clk = 1; #STEP check("illegal_next_eval", z, 0);
		clk = 0; #STEP;

		// unknown input during evaluate
		a = 1; b = 0; #STEP;
		clk = 1; #STEP;
		b = 1'bx; #STEP check("unknown_bx", z, 1'bx);
		b = 1; #STEP check("unknown_then_b1", z, 1);
		clk = 0; #STEP check("unknown_fall", z, 0);
		a = 0; b = 1'bx; #STEP;
		clk = 1; #STEP check("unknown_masked", z, 0);
		clk = 0; #STEP;

		report;
		$finish;
	end

endmodule
