// Testbench of an ocdom_block netlist against ocdom_block_ref
`timescale 1ns/10ps
module tb_ocdom_block;

	parameter PERIOD = 8;
	parameter RANDOM_CYCLES = 256;
	parameter SEED = 1;

	reg clk, rst_n;
	reg [7:0] a, b;
	reg ci, cs, cf;
	wire [8:1] g, g_ref;
	wire zero, zero_ref;

	integer passed, failed, seed, k;
	reg [8*24-1:0] name, captured, result;

	ocdom_block dut (.CLK(clk), .RST_N(rst_n), .A(a), .B(b), .CI(ci), .CS(cs), .CF(cf), .G(g), .ZERO(zero));
	ocdom_block_ref reference (.CLK(clk), .RST_N(rst_n), .A(a), .B(b), .CI(ci), .CS(cs), .CF(cf), .G(g_ref),
		.ZERO(zero_ref));

	task compare;
		if (g === g_ref && zero === zero_ref)
			passed = passed + 1;
		else begin
			failed = failed + 1;
			$display("mismatch %0s: G = %b, ZERO = %b, reference G = %b, ZERO = %b", result, g, zero, g_ref,
				zero_ref);
		end
	endtask

	// One cycle, starting a quarter period after a falling edge. The operands are captured at the
	// next falling edge, so the results compared after it belong to the case of the cycle before.
	task cycle(input [7:0] a_next, input [7:0] b_next, input ci_next, input cs_next, input cf_next);
		begin
			a = a_next;
			b = b_next;
			ci = ci_next;
			cs = cs_next;
			cf = cf_next;
			#(PERIOD / 4) clk = 1;
			#(PERIOD / 2) clk = 0;
			result = captured;
			captured = name;
			#(PERIOD / 8) compare;
			#(PERIOD / 8);
		end
	endtask

	initial begin
		passed = 0;
		failed = 0;
		seed = SEED;
		clk = 0;
		rst_n = 0;
		captured = "reset";
		#(PERIOD / 4);

		// reset holds every register whatever the inputs
		name = "reset";
		cycle(8'hff, 8'hff, 1, 1, 1);
		cycle(8'hff, 8'hff, 1, 1, 1);
		rst_n = 1;

		// all propagate, carry-in from CI or CF
		name = "propagate_ci";
		cycle(8'hff, 8'h00, 1, 1, 0);
		name = "propagate_cf";
		cycle(8'h00, 8'hff, 0, 0, 1);
		name = "propagate_mixed";
		cycle(8'h55, 8'haa, 1, 1, 0);
		name = "propagate_no_carry";
		cycle(8'hff, 8'h00, 0, 1, 1);

		// carry-in through the lowest k bits, killed above
		for (k = 0; k <= 8; k = k + 1) begin
			$sformat(name, "carry_run_%0d", k);
			cycle((9'h001 << k) - 1, 8'h00, 1, 1, 0);
		end

		// a generate at each bit, alone and with propagate above it
		for (k = 0; k < 8; k = k + 1) begin
			$sformat(name, "generate_%0d", k);
			cycle(8'h01 << k, 8'h01 << k, 0, 1, 0);
			$sformat(name, "generate_run_%0d", k);
			cycle(8'hff << k, 8'h01 << k, 0, 1, 0);
		end

		// carry-in select, every CS, CI and CF
		for (k = 0; k < 8; k = k + 1) begin
			$sformat(name, "select_%0d", k);
			cycle(8'h0f, 8'hf0, k[2], k[1], k[0]);
		end

		// zero, and each single bit of {A, B} after it
		for (k = 0; k < 16; k = k + 1) begin
			name = "zero";
			cycle(8'h00, 8'h00, 1, 1, 1);
			$sformat(name, "one_hot_%0d", k);
			cycle(k < 8 ? 8'h01 << k : 8'h00, k < 8 ? 8'h00 : 8'h01 << (k - 8), 1, 1, 1);
		end

		// random operands
		for (k = 0; k < RANDOM_CYCLES; k = k + 1) begin
			$sformat(name, "random_%0d", k);
			cycle($random(seed), $random(seed), $random(seed), $random(seed), $random(seed));
		end

		// one more edge for the results of the last case
		name = "flush";
		cycle(8'h00, 8'h00, 0, 0, 0);

		$display("%0d passed, %0d failed", passed, failed);
		if (failed != 0)
			$fatal(1, "the netlist differs from ocdom_block_ref");
		$finish(0);
	end

endmodule
