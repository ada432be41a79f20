* ocd_dao22_1: domino AND-OR 2-2, Z = (A1 & A2) | (B1 & B2) during evaluate

.SUBCKT ocd_dao22_1 Z CLK A1 A2 B1 B2 VDD VSS
*.PININFO CLK:I A1:I A2:I B1:I B2:I Z:O VDD:B VSS:B
* precharge and keeper
MP0 X CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 X Z VDD VDD sg13_lv_pmos m=1 w=300.00n l=240.00n ng=1
* n-tree, A1 and B1 at the tops next to X, and foot
MN0 X A1 NA VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN1 NA A2 F VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN2 X B1 NB VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN3 NB B2 F VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
MN4 F CLK VSS VSS sg13_lv_nmos m=1 w=940.00n l=130.00n ng=1
* output inverter, skewed for a fast rising Z, the PMOS in two fingers
MP2 Z X VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MN5 Z X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
