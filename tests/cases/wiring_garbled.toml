# test input for the wiring allowance: a report cut off inside a table
sizes = "sizes.toml"

[net.p]
GatPoly = {area = 0, perimeter = 0, facing = 0}
Metal1 = {area = 1.5, perimeter =
