// Behavioural reference model of ocdom_block

module ocdom_block_ref (CLK, RST_N, A, B, CI, CS, CF, G, ZERO);

	input CLK;
	input RST_N;
	input [7:0] A;
	input [7:0] B;
	input CI;
	input CS;
	input CF;
	output [8:1] G;
	output ZERO;

	reg [7:0] a_q, b_q;
	reg ci_q, cs_q, cf_q;
	reg [8:1] g_q;
	reg nz_q;

	// carry chain, g[0] is the selected carry-in
	wire [7:0] gen = a_q & b_q;
	wire [7:0] prop = a_q ^ b_q;
	reg [8:0] g;
	integer k;

	always @* begin
		g[0] = cs_q ? ci_q : cf_q;
		for (k = 1; k <= 8; k = k + 1)
			g[k] = gen[k - 1] | prop[k - 1] & g[k - 1];
	end

	// registers on the falling CLK edge
	always @(negedge CLK or negedge RST_N)
		if (!RST_N) begin
			a_q <= 8'b0;
			b_q <= 8'b0;
			ci_q <= 1'b0;
			cs_q <= 1'b0;
			cf_q <= 1'b0;
			g_q <= 8'b0;
			nz_q <= 1'b0;
		end else begin
			a_q <= A;
			b_q <= B;
			ci_q <= CI;
			cs_q <= CS;
			cf_q <= CF;
			g_q <= g[8:1];
			nz_q <= |{a_q, b_q};
		end

	assign G = g_q;
	assign ZERO = ~nz_q;

endmodule
