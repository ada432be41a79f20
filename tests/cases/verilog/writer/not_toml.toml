# unterminated string
name = "ocd_dor2_1
function = "A | B"
inputs = ["CLK", "A", "B"]
outputs = ["Z"]
