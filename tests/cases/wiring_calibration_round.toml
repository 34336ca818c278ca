# test input for the wiring allowance: a calibration of round figures, for hand calculations
model = "perimeter and facing"
scale = 1.1

[capacitance]
"Metal3.perimeter" = 0.05
"Metal3.facing" = 0.1
"Metal2.perimeter" = 0.03
