// Small structural block for the connection check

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
	wire ci_q, ci_dom, any;

	// clocks
	sg13g2_inv_1 u_clk_inv (.A(CLK), .Y(clk_n));
	sg13g2_buf_4 u_dclk (.A(CLK), .X(dclk));

	// operand registers
	sg13g2_dfrbp_1 u_a_reg_0 (.CLK(clk_n), .D(A[0]), .RESET_B(RST_N), .Q(a_q[0]), .Q_N());
	sg13g2_dfrbp_1 u_a_reg_1 (.CLK(clk_n), .D(A[1]), .RESET_B(RST_N), .Q(a_q[1]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_0 (.CLK(clk_n), .D(B[0]), .RESET_B(RST_N), .Q(b_q[0]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_1 (.CLK(clk_n), .D(B[1]), .RESET_B(RST_N), .Q(b_q[1]), .Q_N());
	sg13g2_dfrbp_1 u_ci_reg (.CLK(clk_n), .D(CI), .RESET_B(RST_N), .Q(ci_q), .Q_N());

	// domino cells
	ocd_dand2_1 u_gen_0 (.CLK(dclk), .A(a_q[0]), .B(b_q[0]), .Z(gen[0]));
	ocd_dand2_1 u_gen_1 (.CLK(dclk), .A(a_q[1]), .B(b_q[1]), .Z(gen[1]));
	ocd_dbuf_1 u_ci_buf (.CLK(dclk), .A(ci_q), .Z(ci_dom));
	ocd_dor4_1 u_any (.CLK(dclk), .A(gen[0]), .B(gen[1]), .C(ci_dom), .D(1'b0), .Z(any));

	// result registers
	sg13g2_dfrbp_1 u_g_reg_0 (.CLK(clk_n), .D(gen[0]), .RESET_B(RST_N), .Q(G[0]), .Q_N());
	sg13g2_dfrbp_1 u_g_reg_1 (.CLK(clk_n), .D(gen[1]), .RESET_B(RST_N), .Q(G[1]), .Q_N());
	sg13g2_dfrbp_1 u_any_reg (.CLK(clk_n), .D(any), .RESET_B(RST_N), .Q(ANY), .Q_N());

endmodule
