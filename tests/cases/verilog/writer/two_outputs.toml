# one function for two outputs
name = "ocd_dor2_1"
function = "A | B"
inputs = ["CLK", "A", "B"]
outputs = ["Z", "Y"]
