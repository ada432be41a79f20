# a pin named like the net that holds the legal rule
name = "ocd_dor2_1"
function = "legal | B"
inputs = ["CLK", "legal", "B"]
outputs = ["Z"]
