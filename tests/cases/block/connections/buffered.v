// The small block as place and route writes it, with buffers on dclk and gen[0]

module small (ANY,
    CI,
    CLK,
    RST_N,
    A,
    B,
    G);
 output ANY;
 input CI;
 input CLK;
 input RST_N;
 input [1:0] A;
 input [1:0] B;
 output [1:0] G;

 wire clk_n;
 wire dclk;
 wire \a_q[0] ;
 wire \a_q[1] ;
 wire \b_q[0] ;
 wire \b_q[1] ;
 wire \gen[0] ;
 wire \gen[1] ;
 wire ci_q;
 wire ci_dom;
 wire any;
 wire net1;
 wire clknet_0_dclk;
 wire clknet_1_0__leaf_dclk;
 wire clknet_1_1__leaf_dclk;
 wire zero_;
 wire _unconnected_0;

 sg13g2_inv_1 u_clk_inv (.A(CLK),
    .Y(clk_n));
 sg13g2_buf_8 u_dclk (.A(CLK),
    .X(dclk));
 sg13g2_buf_8 clkbuf_0_dclk (.A(dclk),
    .X(clknet_0_dclk));
 sg13g2_buf_8 clkbuf_1_0__f_dclk (.A(clknet_0_dclk),
    .X(clknet_1_0__leaf_dclk));
 sg13g2_buf_8 clkbuf_1_1__f_dclk (.A(clknet_0_dclk),
    .X(clknet_1_1__leaf_dclk));
 sg13g2_dfrbp_1 u_a_reg_0 (.RESET_B(RST_N),
    .D(A[0]),
    .Q(\a_q[0] ),
    .Q_N(_unconnected_0),
    .CLK(clk_n));
 sg13g2_dfrbp_1 u_a_reg_1 (.RESET_B(RST_N),
    .D(A[1]),
    .Q(\a_q[1] ),
    .CLK(clk_n));
 sg13g2_dfrbp_1 u_b_reg_0 (.RESET_B(RST_N),
    .D(B[0]),
    .Q(\b_q[0] ),
    .CLK(clk_n));
 sg13g2_dfrbp_1 u_b_reg_1 (.RESET_B(RST_N),
    .D(B[1]),
    .Q(\b_q[1] ),
    .CLK(clk_n));
 sg13g2_dfrbp_1 u_ci_reg (.RESET_B(RST_N),
    .D(CI),
    .Q(ci_q),
    .CLK(clk_n));
 ocd_dand2_1 u_gen_0 (.A(\a_q[0] ),
    .B(\b_q[0] ),
    .CLK(clknet_1_0__leaf_dclk),
    .Z(\gen[0] ));
 ocd_dand2_1 u_gen_1 (.A(\a_q[1] ),
    .B(\b_q[1] ),
    .CLK(clknet_1_1__leaf_dclk),
    .Z(\gen[1] ));
 ocd_dbuf_1 u_ci_buf (.A(ci_q),
    .CLK(clknet_1_0__leaf_dclk),
    .Z(ci_dom));
 sg13g2_buf_2 rebuffer1 (.A(\gen[0] ),
    .X(net1));
 ocd_dor4_1 u_any (.A(net1),
    .B(\gen[1] ),
    .C(ci_dom),
    .D(zero_),
    .CLK(clknet_1_1__leaf_dclk),
    .Z(any));
 sg13g2_tielo u_any_D_tielo (.L_LO(zero_));
 sg13g2_dfrbp_1 u_g_reg_0 (.RESET_B(RST_N),
    .D(\gen[0] ),
    .Q(G[0]),
    .CLK(clk_n));
 sg13g2_dfrbp_1 u_g_reg_1 (.RESET_B(RST_N),
    .D(\gen[1] ),
    .Q(G[1]),
    .CLK(clk_n));
 sg13g2_dfrbp_1 u_any_reg (.RESET_B(RST_N),
    .D(any),
    .Q(ANY),
    .CLK(clk_n));
 sg13g2_antennanp ANTENNA_1 (.A(\a_q[0] ));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_8 FILLER_0_2 ();
 sg13g2_fill_1 FILLER_1_0 ();
endmodule
