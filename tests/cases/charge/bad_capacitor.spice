* Garbled case: a capacitor value that is not a number
.subckt ocd_dor4_1 Z CLK A B VDD VSS
X1 x CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X6 f CLK VSS VSS sg13_lv_nmos w=0.64u l=0.13u
Cw0 x VSS 1.0e-15fF
.ends ocd_dor4_1
