// Testbench for the ocd_dao22_1 model
`timescale 1ns/10ps
module tb_ocd_dao22_1;

	parameter STEP = 5;

	reg clk;
	reg a1, a2, b1, b2;
	wire z;
	integer code;

	ocd_dao22_1 dut (.Z(z), .CLK(clk), .A1(a1), .A2(a2), .B1(b1), .B2(b2));

	`include "check.vh"

	initial begin
		clk = 0;
		{a1, a2, b1, b2} = 0;
		#STEP;

		// precharge holds Z low whatever the inputs do
		for (code = 0; code < 16; code = code + 1) begin
			{a1, a2, b1, b2} = code; #STEP check("precharge", z, 0);
		end

		// every input state through one evaluation
		for (code = 0; code < 16; code = code + 1) begin
			{a1, a2, b1, b2} = code; #STEP;
			clk = 1; #STEP check("evaluate", z, (a1 & a2) | (b1 & b2));
			clk = 0; #STEP check("precharge_after", z, 0);
		end

		// cross pairs do not evaluate
		{a1, a2, b1, b2} = 4'b1001; #STEP;
		clk = 1; #STEP check("cross_a1_b2", z, 0);
		clk = 0; #STEP;
		{a1, a2, b1, b2} = 4'b0110; #STEP;
		clk = 1; #STEP check("cross_a2_b1", z, 0);
		clk = 0; #STEP;

		// late rising input completes a pair
		{a1, a2, b1, b2} = 4'b0001; #STEP;
		clk = 1; #STEP check("late_none", z, 0);
		b1 = 1; #STEP check("late_b1", z, 1);
		clk = 0; #STEP check("late_fall", z, 0);

		// illegal falling input leaves Z high until CLK falls
		{a1, a2, b1, b2} = 4'b1100; #STEP;
		clk = 1; #STEP check("illegal_rise", z, 1);
		a1 = 0; #STEP check("illegal_a1_falls", z, 1);
		clk = 0; #STEP check("illegal_fall", z, 0);
		clk = 1; #STEP check("illegal_next_eval", z, 0);
		clk = 0; #STEP;

		report;
		$finish;
	end

endmodule
