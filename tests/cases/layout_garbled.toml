[cdu]
ports = ["vdd", "vss", "ib1", "vb", "p", "n", "z"

[[cdu.device]]
name = "mpr"
kind = "pmos
d = "ib1"
