* Hand-written two-bit carry chain in which x2 has lost its precharge device
.subckt case_chain G1 G2 CLK GEN1 GEN2 PROP2 VDD VSS
X0 x1 CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X1 x1 G1 VDD VDD sg13_lv_pmos w=0.3u l=0.24u
X2 x2 G2 VDD VDD sg13_lv_pmos w=0.3u l=0.24u
X3 G1 x1 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X4 G1 x1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X5 G2 x2 VDD VDD sg13_lv_pmos w=0.9u l=0.13u
X6 G2 x2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X7 x1 GEN1 f VSS sg13_lv_nmos w=0.64u l=0.13u
X8 x2 GEN2 f VSS sg13_lv_nmos w=0.64u l=0.13u
X9 x2 PROP2 x1 VSS sg13_lv_nmos w=0.64u l=0.13u
X10 f CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends case_chain
