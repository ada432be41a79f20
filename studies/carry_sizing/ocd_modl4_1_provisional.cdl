* ocd_modl4_1 at the provisional sizes of the sizing study: 4-bit domino carry chain

.SUBCKT ocd_modl4_1 G1 G2 G3 G4 CLK CI GEN1 GEN2 GEN3 GEN4 PROP1 PROP2 PROP3 PROP4 VDD VSS
*.PININFO CLK:I CI:I GEN1:I GEN2:I GEN3:I GEN4:I PROP1:I PROP2:I PROP3:I PROP4:I G1:O G2:O G3:O G4:O VDD:B VSS:B
* precharge of every node
MPC0 X0 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPC1 X1 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPC2 X2 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPC3 X3 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MPC4 X4 CLK VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
* keepers
MPK1 X1 G1 VDD VDD sg13_lv_pmos m=1 w=300.00n l=240.00n ng=1
MPK2 X2 G2 VDD VDD sg13_lv_pmos m=1 w=300.00n l=240.00n ng=1
MPK3 X3 G3 VDD VDD sg13_lv_pmos m=1 w=300.00n l=240.00n ng=1
MPK4 X4 G4 VDD VDD sg13_lv_pmos m=1 w=300.00n l=240.00n ng=1
* carry chain and foot
MNF F CLK VSS VSS sg13_lv_nmos m=1 w=1.28u l=130.00n ng=2
MNC X0 CI F VSS sg13_lv_nmos m=1 w=1.28u l=130.00n ng=2
MNP1 X1 PROP1 X0 VSS sg13_lv_nmos m=1 w=1.28u l=130.00n ng=2
MNP2 X2 PROP2 X1 VSS sg13_lv_nmos m=1 w=1.28u l=130.00n ng=2
MNP3 X3 PROP3 X2 VSS sg13_lv_nmos m=1 w=1.28u l=130.00n ng=2
MNP4 X4 PROP4 X3 VSS sg13_lv_nmos m=1 w=1.28u l=130.00n ng=2
* generate
MNG1 X1 GEN1 F VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MNG2 X2 GEN2 F VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MNG3 X3 GEN3 F VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MNG4 X4 GEN4 F VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
* output inverters, skewed for a fast rising Gk
MPO1 G1 X1 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MNO1 G1 X1 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPO2 G2 X2 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MNO2 G2 X2 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPO3 G3 X3 VDD VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MNO3 G3 X3 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MPO4 G4 X4 VDD VDD sg13_lv_pmos m=1 w=1.80u l=130.00n ng=2
MNO4 G4 X4 VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
.ENDS
