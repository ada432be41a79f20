// Testbench for the ocd_dor4_1 model
`timescale 1ns/10ps
module tb_ocd_dor4_1;

	parameter STEP = 5;

	reg clk;
	reg [3:0] data;
	wire z;
	integer pin;
	integer value;
	reg [8*32-1:0] label;

	// data[0] is A, data[3] is D
	ocd_dor4_1 dut (.Z(z), .CLK(clk), .A(data[0]), .B(data[1]), .C(data[2]), .D(data[3]));

	`include "check.vh"

	initial begin
		clk = 0;
		data = 0;
		#STEP;

		// precharge, every input value
		for (value = 0; value < 16; value = value + 1) begin
			data = value;
			#STEP;
			$sformat(label, "precharge_%b", data);
			check(label, z, 0);
		end
		data = 4'bx01z; #STEP check("precharge_x01z", z, 0);
		data = 4'bxxxx; #STEP check("precharge_xxxx", z, 0);

		// each input alone
		for (pin = 0; pin < 4; pin = pin + 1) begin
			data = 0; #STEP;
			data[pin] = 1; #STEP;
			$sformat(label, "legal_%0c_before_clk", "A" + pin);
			check(label, z, 0);
			clk = 1; #STEP;
			$sformat(label, "legal_%0c_rise", "A" + pin);
			check(label, z, 1);
			clk = 0; #STEP;
			$sformat(label, "legal_%0c_fall", "A" + pin);
			check(label, z, 0);

			data = 0; #STEP;
			clk = 1; #STEP;
			$sformat(label, "late_%0c_before", "A" + pin);
			check(label, z, 0);
			data[pin] = 1; #STEP;
			$sformat(label, "late_%0c_rise", "A" + pin);
			check(label, z, 1);
			data[pin] = 0; #STEP;
			$sformat(label, "illegal_%0c_hold", "A" + pin);
			check(label, z, 1);
			clk = 0; #STEP;
			$sformat(label, "illegal_%0c_fall", "A" + pin);
			check(label, z, 0);
		end

		// legal evaluation, all inputs high
		data = 4'b1111; #STEP;
		clk = 1; #STEP check("legal_all_rise", z, 1);
		clk = 0; #STEP check("legal_all_fall", z, 0);

		// function false through evaluate
		data = 0; #STEP;
		clk = 1; #STEP check("false_eval", z, 0);
		#STEP check("false_eval_later", z, 0);
		clk = 0; #STEP;

		// illegal falling input, one of two high
		data = 4'b0101; #STEP;
		clk = 1; #STEP check("illegal_two_rise", z, 1);
		data = 4'b0100; #STEP check("illegal_two_hold_one", z, 1);
		data = 4'b0000; #STEP check("illegal_two_hold_none", z, 1);
		clk = 0; #STEP check("illegal_two_fall", z, 0);
		clk = 1; #STEP check("illegal_next_eval", z, 0);
		clk = 0; #STEP;

		// unknown input during evaluate
		data = 0; #STEP;
		clk = 1; #STEP;
		data = 4'b0x00; #STEP check("unknown_bx", z, 1'bx);
		data = 0; #STEP check("unknown_stays", z, 1'bx);
		data = 4'b1000; #STEP check("unknown_then_d1", z, 1);
		clk = 0; #STEP check("unknown_fall", z, 0);
		data = 0; #STEP;
		clk = 1; #STEP;
		data = 4'bz000; #STEP check("unknown_dz", z, 1'bx);
		clk = 0; #STEP check("unknown_dz_fall", z, 0);

		// unknown input after Z has risen
		data = 4'b0010; #STEP;
		clk = 1; #STEP check("risen_rise", z, 1);
		data = 4'bxx1x; #STEP check("risen_x", z, 1);
		data = 4'bxxxx; #STEP check("risen_all_x", z, 1);
		clk = 0; #STEP check("risen_fall", z, 0);

		// unknown input beside a high one
		data = 4'b100x; #STEP;
		clk = 1; #STEP check("high_beside_x", z, 1);
		clk = 0; #STEP;

		report;
		$finish;
	end

endmodule
