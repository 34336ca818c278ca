# a sizes file sized for the cdu alone
[cdu]
ports = ["vdd", "vss", "ib1", "vb", "p", "n", "z"]
ib1_ua = 9.0
