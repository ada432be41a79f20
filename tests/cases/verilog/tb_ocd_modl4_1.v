// Testbench for the ocd_modl4_1 model
`timescale 1ns/10ps
module tb_ocd_modl4_1;

	parameter STEP = 5;

	reg clk;
	reg ci;
	reg [4:1] gen, prop;
	wire g1, g2, g3, g4;
	wire [4:1] g = {g4, g3, g2, g1};
	reg [4:1] expected;
	integer code;

	ocd_modl4_1 dut (.G1(g1), .G2(g2), .G3(g3), .G4(g4), .CLK(clk), .CI(ci),
		.GEN1(gen[1]), .GEN2(gen[2]), .GEN3(gen[3]), .GEN4(gen[4]),
		.PROP1(prop[1]), .PROP2(prop[2]), .PROP3(prop[3]), .PROP4(prop[4]));

	`include "check.vh"

	task check_all(input [8*32-1:0] label, input [4:1] value);
		begin
			check(label, g1, value[1]);
			check(label, g2, value[2]);
			check(label, g3, value[3]);
			check(label, g4, value[4]);
		end
	endtask

	// carry function, or X on every output for an illegal input
	function [4:1] carries(input carry_in, input [4:1] generate_bits, input [4:1] propagate_bits);
		integer index;
		reg carry;
		begin
			carry = carry_in;
			for (index = 1; index <= 4; index = index + 1) begin
				carry = generate_bits[index] | propagate_bits[index] & carry;
				carries[index] = carry;
			end
			if (|(generate_bits & propagate_bits))
				carries = 4'bxxxx;
		end
	endfunction

	initial begin
		clk = 0;
		{ci, gen, prop} = 0;
		#STEP;

		// precharge holds every output low, illegal inputs included
		for (code = 0; code < 512; code = code + 37) begin
			{ci, gen, prop} = code; #STEP check_all("precharge", 4'b0000);
		end
		gen = 4'b1111; prop = 4'b1111; #STEP check_all("precharge_illegal", 4'b0000);

		// every input state through one evaluation
		for (code = 0; code < 512; code = code + 1) begin
			{ci, gen, prop} = code; #STEP;
			expected = carries(ci, gen, prop);
			clk = 1; #STEP check_all("evaluate", expected);
			clk = 0; #STEP check_all("precharge_after", 4'b0000);
		end

		// one pair just past the rule makes every output X, the nearest legal state does not
		{ci, gen, prop} = {1'b0, 4'b1000, 4'b1000}; #STEP;
		clk = 1; #STEP check_all("illegal_pair_4", 4'bxxxx);
		clk = 0; #STEP check_all("illegal_pair_4_fall", 4'b0000);
		{ci, gen, prop} = {1'b0, 4'b1000, 4'b0000}; #STEP;
		clk = 1; #STEP check_all("legal_gen_4", 4'b1000);
		clk = 0; #STEP;
		{ci, gen, prop} = {1'b1, 4'b0000, 4'b1111}; #STEP;
		clk = 1; #STEP check_all("legal_propagate", 4'b1111);
		clk = 0; #STEP;

		// a rule broken during evaluation leaves X until CLK falls where the function is false
		{ci, gen, prop} = {1'b0, 4'b0001, 4'b0000}; #STEP;
		clk = 1; #STEP check_all("late_gen_1", 4'b0001);
		prop[1] = 1; #STEP check_all("late_illegal", 4'bxxxx);
		prop[1] = 0; #STEP check_all("late_illegal_gone", 4'bxxx1);
		clk = 0; #STEP check_all("late_illegal_fall", 4'b0000);
		clk = 1; #STEP check_all("late_illegal_next_eval", 4'b0001);
		clk = 0; #STEP;

		// late carry in ripples through a propagating chain
		{ci, gen, prop} = {1'b0, 4'b0000, 4'b1111}; #STEP;
		clk = 1; #STEP check_all("late_none", 4'b0000);
		ci = 1; #STEP check_all("late_ci", 4'b1111);
		clk = 0; #STEP check_all("late_ci_fall", 4'b0000);

		// an input that falls during evaluation leaves its carries high until CLK falls
		{ci, gen, prop} = {1'b0, 4'b0010, 4'b1100}; #STEP;
		clk = 1; #STEP check_all("falling_gen_rise", 4'b1110);
		gen[2] = 0; #STEP check_all("falling_gen_2", 4'b1110);
		clk = 0; #STEP check_all("falling_gen_fall", 4'b0000);
		clk = 1; #STEP check_all("falling_gen_next_eval", 4'b0000);
		clk = 0; #STEP;
		{ci, gen, prop} = {1'b1, 4'b0000, 4'b1111}; #STEP;
		clk = 1; #STEP check_all("falling_ci_rise", 4'b1111);
		ci = 0; #STEP check_all("falling_ci", 4'b1111);
		clk = 0; #STEP check_all("falling_ci_fall", 4'b0000);

		// an unknown input gives X only where it may break the rule or change the carry
		{ci, gen, prop} = {1'bx, 4'b0001, 4'b0000}; #STEP;
		clk = 1; #STEP check_all("unknown_ci", 4'b0001);
		clk = 0; #STEP;
		{ci, gen, prop} = {1'b0, 4'b0001, 4'b000x}; #STEP;
		clk = 1; #STEP check_all("unknown_prop_1", 4'bxxxx);
		clk = 0; #STEP check_all("unknown_prop_1_fall", 4'b0000);

		report;
		$finish;
	end

endmodule
