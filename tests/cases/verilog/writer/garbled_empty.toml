# empty function
name = "ocd_dor2_1"
function = "  "
inputs = ["CLK", "A", "B"]
outputs = ["Z"]
