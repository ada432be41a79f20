* Garbled case: the subcircuit never ends
.subckt ocd_dor4_1 Z CLK A B VDD VSS
X1 x CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X6 f CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
