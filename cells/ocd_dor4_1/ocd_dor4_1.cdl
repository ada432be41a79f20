* ocd_dor4_1: 4-input domino OR, Z = A | B | C | D during evaluate

.SUBCKT ocd_dor4_1 Z CLK A B C D VDD VSS
*.PININFO CLK:I A:I B:I C:I D:I Z:O VDD:B VSS:B
* precharge and keeper
MP0 X CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MP1 X Z VDD VDD sg13_lv_pmos m=1 w=300.00n l=240.00n ng=1
* n-tree and foot
MN0 X A F VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 X B F VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 X C F VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN3 X D F VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN4 F CLK VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverter, skewed for a fast rising Z
MP2 Z X VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MN5 Z X VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
