# function over a pin the cell does not have
name = "ocd_dor2_1"
function = "A | C"
inputs = ["CLK", "A", "B"]
outputs = ["Z"]
