* Hand-written AO22 domino case in the form that signoff extract writes
.subckt case_ao22 Z CLK A1 A2 B1 B2 VDD VSS
X0 VDD x Z VDD sg13_lv_pmos w=0.9u l=0.13u
X1 x CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X2 VDD Z x VDD sg13_lv_pmos w=0.3u l=0.24u
X3 VSS x Z VSS sg13_lv_nmos w=0.3u l=0.13u
X4 x A1 na VSS sg13_lv_nmos w=0.64u l=0.13u
X5 na A2 f VSS sg13_lv_nmos w=0.64u l=0.13u
X6 x B1 nb VSS sg13_lv_nmos w=0.64u l=0.13u
X7 nb B2 f VSS sg13_lv_nmos w=0.64u l=0.13u
X8 f CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 x VSS 1e-15
.ends case_ao22
