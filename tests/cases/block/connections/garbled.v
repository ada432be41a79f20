// The small block cut short inside an instance

module small (CLK, RST_N, A, B, CI, G, ANY);

	input CLK;
	input RST_N;
	input [1:0] A;
	input [1:0] B;
	input CI;
	output [1:0] G;
	output ANY;

	wire clk_n, dclk;
	wire [1:0] a_q, b_q, gen;

	sg13g2_inv_1 u_clk_inv (.A(CLK), .Y(clk_n));
	sg13g2_buf_4 u_dclk (.A(CLK), .X(dclk));
	ocd_dand2_1 u_gen_0 (.CLK(dclk), .A(a_q[0]), .B(b_q[0]), .Z(gen[0])
