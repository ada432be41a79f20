# negation and parentheses
name = "ocd_dor2_1"
function = "!(A & B) | (!C)"
inputs = ["CLK", "A", "B", "C"]
outputs = ["Z"]
