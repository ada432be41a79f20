* ocd_dand2_1: 2-input domino AND, Z = A & B during evaluate

.SUBCKT ocd_dand2_1 Z CLK A B VDD VSS
*.PININFO CLK:I A:I B:I Z:O VDD:B VSS:B
* precharge and keeper
MP0 X CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 X Z VDD VDD sg13_lv_pmos m=1 w=300.00n l=240.00n ng=1
* n-tree, A at the top next to X, and foot
MN0 X A N1 VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN1 N1 B F VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN2 F CLK VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
* output inverter, skewed for a fast rising Z, the PMOS in two fingers
MP2 Z X VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN3 Z X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
