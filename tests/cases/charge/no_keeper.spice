* Hand-written OR2 domino case without a keeper
.subckt case_or2 Z CLK A B VDD VSS
X0 VDD x Z VDD sg13_lv_pmos w=0.9u l=0.13u
X1 x CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X3 VSS x Z VSS sg13_lv_nmos w=0.3u l=0.13u
X4 x A f VSS sg13_lv_nmos w=0.64u l=0.13u
X5 f B x VSS sg13_lv_nmos w=0.64u l=0.13u
X6 f CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
.ends case_or2
