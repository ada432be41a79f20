// OCDOM release 2 block: 8-bit carry chain and 16-input zero detect between kit registers

module ocdom_block (CLK, RST_N, A, B, CI, CS, CF, G, ZERO);

	input CLK;
	input RST_N;
	input [7:0] A;
	input [7:0] B;
	input CI;
	input CS;
	input CF;
	output [8:1] G;
	output ZERO;

	wire clk_n, dclk;
	wire [7:0] a_q, b_q, gen, prop;
	wire ci_q, cs_q, cs_qn, cf_q, ci_dom, cin;
	wire [8:1] g_dom;
	wire [3:0] nz_part;
	wire nz;

	// clocks: registers on the falling CLK edge, domino CLK from the stand-in driver
	sg13g2_inv_1 u_clk_inv (.A(CLK), .Y(clk_n));
	sg13g2_buf_4 u_dclk (.A(CLK), .X(dclk));

	// operand registers
	sg13g2_dfrbp_1 u_a_reg_0 (.CLK(clk_n), .D(A[0]), .RESET_B(RST_N), .Q(a_q[0]), .Q_N());
	sg13g2_dfrbp_1 u_a_reg_1 (.CLK(clk_n), .D(A[1]), .RESET_B(RST_N), .Q(a_q[1]), .Q_N());
	sg13g2_dfrbp_1 u_a_reg_2 (.CLK(clk_n), .D(A[2]), .RESET_B(RST_N), .Q(a_q[2]), .Q_N());
	sg13g2_dfrbp_1 u_a_reg_3 (.CLK(clk_n), .D(A[3]), .RESET_B(RST_N), .Q(a_q[3]), .Q_N());
	sg13g2_dfrbp_1 u_a_reg_4 (.CLK(clk_n), .D(A[4]), .RESET_B(RST_N), .Q(a_q[4]), .Q_N());
	sg13g2_dfrbp_1 u_a_reg_5 (.CLK(clk_n), .D(A[5]), .RESET_B(RST_N), .Q(a_q[5]), .Q_N());
	sg13g2_dfrbp_1 u_a_reg_6 (.CLK(clk_n), .D(A[6]), .RESET_B(RST_N), .Q(a_q[6]), .Q_N());
	sg13g2_dfrbp_1 u_a_reg_7 (.CLK(clk_n), .D(A[7]), .RESET_B(RST_N), .Q(a_q[7]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_0 (.CLK(clk_n), .D(B[0]), .RESET_B(RST_N), .Q(b_q[0]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_1 (.CLK(clk_n), .D(B[1]), .RESET_B(RST_N), .Q(b_q[1]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_2 (.CLK(clk_n), .D(B[2]), .RESET_B(RST_N), .Q(b_q[2]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_3 (.CLK(clk_n), .D(B[3]), .RESET_B(RST_N), .Q(b_q[3]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_4 (.CLK(clk_n), .D(B[4]), .RESET_B(RST_N), .Q(b_q[4]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_5 (.CLK(clk_n), .D(B[5]), .RESET_B(RST_N), .Q(b_q[5]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_6 (.CLK(clk_n), .D(B[6]), .RESET_B(RST_N), .Q(b_q[6]), .Q_N());
	sg13g2_dfrbp_1 u_b_reg_7 (.CLK(clk_n), .D(B[7]), .RESET_B(RST_N), .Q(b_q[7]), .Q_N());
	sg13g2_dfrbp_1 u_ci_reg (.CLK(clk_n), .D(CI), .RESET_B(RST_N), .Q(ci_q), .Q_N());
	sg13g2_dfrbp_1 u_cs_reg (.CLK(clk_n), .D(CS), .RESET_B(RST_N), .Q(cs_q), .Q_N(cs_qn));
	sg13g2_dfrbp_1 u_cf_reg (.CLK(clk_n), .D(CF), .RESET_B(RST_N), .Q(cf_q), .Q_N());

	// generate (domino) and propagate (stand-in for the true rail of ocd_dxor2_1)
	ocd_dand2_1 u_gen_0 (.CLK(dclk), .A(a_q[0]), .B(b_q[0]), .Z(gen[0]));
	ocd_dand2_1 u_gen_1 (.CLK(dclk), .A(a_q[1]), .B(b_q[1]), .Z(gen[1]));
	ocd_dand2_1 u_gen_2 (.CLK(dclk), .A(a_q[2]), .B(b_q[2]), .Z(gen[2]));
	ocd_dand2_1 u_gen_3 (.CLK(dclk), .A(a_q[3]), .B(b_q[3]), .Z(gen[3]));
	ocd_dand2_1 u_gen_4 (.CLK(dclk), .A(a_q[4]), .B(b_q[4]), .Z(gen[4]));
	ocd_dand2_1 u_gen_5 (.CLK(dclk), .A(a_q[5]), .B(b_q[5]), .Z(gen[5]));
	ocd_dand2_1 u_gen_6 (.CLK(dclk), .A(a_q[6]), .B(b_q[6]), .Z(gen[6]));
	ocd_dand2_1 u_gen_7 (.CLK(dclk), .A(a_q[7]), .B(b_q[7]), .Z(gen[7]));
	sg13g2_xor2_1 u_prop_0 (.A(a_q[0]), .B(b_q[0]), .X(prop[0]));
	sg13g2_xor2_1 u_prop_1 (.A(a_q[1]), .B(b_q[1]), .X(prop[1]));
	sg13g2_xor2_1 u_prop_2 (.A(a_q[2]), .B(b_q[2]), .X(prop[2]));
	sg13g2_xor2_1 u_prop_3 (.A(a_q[3]), .B(b_q[3]), .X(prop[3]));
	sg13g2_xor2_1 u_prop_4 (.A(a_q[4]), .B(b_q[4]), .X(prop[4]));
	sg13g2_xor2_1 u_prop_5 (.A(a_q[5]), .B(b_q[5]), .X(prop[5]));
	sg13g2_xor2_1 u_prop_6 (.A(a_q[6]), .B(b_q[6]), .X(prop[6]));
	sg13g2_xor2_1 u_prop_7 (.A(a_q[7]), .B(b_q[7]), .X(prop[7]));

	// carry-in select: CI when CS is high, else CF
	ocd_dbuf_1 u_ci_buf (.CLK(dclk), .A(ci_q), .Z(ci_dom));
	ocd_dao22_1 u_ci_sel (.CLK(dclk), .A1(ci_dom), .A2(cs_q), .B1(cf_q), .B2(cs_qn), .Z(cin));

	// carry chain, G4 of the low half into CI of the high half
	ocd_modl4_1 u_carry_0 (.CLK(dclk), .CI(cin), .GEN1(gen[0]), .GEN2(gen[1]), .GEN3(gen[2]), .GEN4(gen[3]), .PROP1(prop[0]), .PROP2(prop[1]), .PROP3(prop[2]), .PROP4(prop[3]), .G1(g_dom[1]), .G2(g_dom[2]), .G3(g_dom[3]), .G4(g_dom[4]));
	ocd_modl4_1 u_carry_1 (.CLK(dclk), .CI(g_dom[4]), .GEN1(gen[4]), .GEN2(gen[5]), .GEN3(gen[6]), .GEN4(gen[7]), .PROP1(prop[4]), .PROP2(prop[5]), .PROP3(prop[6]), .PROP4(prop[7]), .G1(g_dom[5]), .G2(g_dom[6]), .G3(g_dom[7]), .G4(g_dom[8]));

	// zero detect of {A, B}: four OR4 and their join (stand-ins for two ocd_dor8_1 and ocd_dor4_2)
	ocd_dor4_1 u_zero_0 (.CLK(dclk), .A(a_q[0]), .B(a_q[1]), .C(a_q[2]), .D(a_q[3]), .Z(nz_part[0]));
	ocd_dor4_1 u_zero_1 (.CLK(dclk), .A(a_q[4]), .B(a_q[5]), .C(a_q[6]), .D(a_q[7]), .Z(nz_part[1]));
	ocd_dor4_1 u_zero_2 (.CLK(dclk), .A(b_q[0]), .B(b_q[1]), .C(b_q[2]), .D(b_q[3]), .Z(nz_part[2]));
	ocd_dor4_1 u_zero_3 (.CLK(dclk), .A(b_q[4]), .B(b_q[5]), .C(b_q[6]), .D(b_q[7]), .Z(nz_part[3]));
	ocd_dor4_1 u_zero_join (.CLK(dclk), .A(nz_part[0]), .B(nz_part[1]), .C(nz_part[2]), .D(nz_part[3]), .Z(nz));

	// result registers, the zero flag from Q_N
	sg13g2_dfrbp_1 u_g_reg_1 (.CLK(clk_n), .D(g_dom[1]), .RESET_B(RST_N), .Q(G[1]), .Q_N());
	sg13g2_dfrbp_1 u_g_reg_2 (.CLK(clk_n), .D(g_dom[2]), .RESET_B(RST_N), .Q(G[2]), .Q_N());
	sg13g2_dfrbp_1 u_g_reg_3 (.CLK(clk_n), .D(g_dom[3]), .RESET_B(RST_N), .Q(G[3]), .Q_N());
	sg13g2_dfrbp_1 u_g_reg_4 (.CLK(clk_n), .D(g_dom[4]), .RESET_B(RST_N), .Q(G[4]), .Q_N());
	sg13g2_dfrbp_1 u_g_reg_5 (.CLK(clk_n), .D(g_dom[5]), .RESET_B(RST_N), .Q(G[5]), .Q_N());
	sg13g2_dfrbp_1 u_g_reg_6 (.CLK(clk_n), .D(g_dom[6]), .RESET_B(RST_N), .Q(G[6]), .Q_N());
	sg13g2_dfrbp_1 u_g_reg_7 (.CLK(clk_n), .D(g_dom[7]), .RESET_B(RST_N), .Q(G[7]), .Q_N());
	sg13g2_dfrbp_1 u_g_reg_8 (.CLK(clk_n), .D(g_dom[8]), .RESET_B(RST_N), .Q(G[8]), .Q_N());
	sg13g2_dfrbp_1 u_zero_reg (.CLK(clk_n), .D(nz), .RESET_B(RST_N), .Q(), .Q_N(ZERO));

endmodule
