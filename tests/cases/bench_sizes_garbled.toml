# sizes.toml cut off inside a device entry
[cdu]
ports = ["vdd", "vss", "ib1", "vb", "p", "n", "z"]
ib1_ua = 8.75
vag = 0.26

[[cdu.device]]
name = "mpr"
kind = "pmos"
d = "ib1"
g = "ib1"
s = "vdd"
b = "vdd"
w = 24.0
l =
