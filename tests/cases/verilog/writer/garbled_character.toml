# function with an operator the format does not have
name = "ocd_dor2_1"
function = "A + B"
inputs = ["CLK", "A", "B"]
outputs = ["Z"]
