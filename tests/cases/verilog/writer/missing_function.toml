# no function
name = "ocd_dor2_1"
inputs = ["CLK", "A", "B"]
outputs = ["Z"]
