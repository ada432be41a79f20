# function over CLK
name = "ocd_dor2_1"
function = "CLK & A"
inputs = ["CLK", "A", "B"]
outputs = ["Z"]
