* ocd_dbuf_1 whose output never leaves VSS, for the characteriser's error test
.subckt ocd_dbuf_1 Z CLK A VDD VSS
Rz Z VSS 1k
Rclk CLK VSS 1meg
Ra A VSS 1meg
Rdd VDD VSS 1meg
.ends
