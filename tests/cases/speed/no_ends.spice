* hand-written test case: the carry cell's subcircuit is never closed
.subckt ocd_modl4_1 G1 G2 G3 G4 CLK CI GEN1 GEN2 GEN3 GEN4 PROP1 PROP2 PROP3 PROP4 VDD VSS
XMNF F CLK VSS VSS sg13_lv_nmos w=1.28u l=130.00n ng=2
