# test input for the layout, written from sizes.toml with every transistor at ng = w/2 (mvc keeps its one 1 um finger), and mpr, mpp, mpn and mpt at l = 1 um and half their width
# w is the total width in um over ng fingers, l in um

[cdu]
ports = ["vdd", "vss", "ib1", "vb", "p", "n", "z"]
ib1_ua = 8.75
vag = 0.26

# bias mirror, 1:4 to each sensor
[[cdu.device]]
name = "mpr"
kind = "pmos"
d = "ib1"
g = "ib1"
s = "vdd"
b = "vdd"
w = 12.0
l = 1.0
ng = 6

[[cdu.device]]
name = "mpp"
kind = "pmos"
d = "ap"
g = "ib1"
s = "vdd"
b = "vdd"
w = 48.0
l = 1.0
ng = 24

[[cdu.device]]
name = "mpn"
kind = "pmos"
d = "an"
g = "ib1"
s = "vdd"
b = "vdd"
w = 48.0
l = 1.0
ng = 24

[[cdu.device]]
name = "mpt"
kind = "pmos"
d = "bt"
g = "ib1"
s = "vdd"
b = "vdd"
w = 24.0
l = 1.0
ng = 12

# fvf sensor, p side
[[cdu.device]]
name = "m1p"
kind = "nmos"
d = "ap"
g = "vb"
s = "p"
b = "vss"
w = 24.0
l = 0.5
ng = 12

[[cdu.device]]
name = "m2p"
kind = "nmos"
d = "p"
g = "gp"
s = "vss"
b = "vss"
w = 16.0
l = 1.5
ng = 8

[[cdu.device]]
name = "m3p"
kind = "nmos"
d = "d3"
g = "gp"
s = "vss"
b = "vss"
w = 16.0
l = 1.5
ng = 8

# fvf sensor, n side
[[cdu.device]]
name = "m1n"
kind = "nmos"
d = "an"
g = "vb"
s = "n"
b = "vss"
w = 24.0
l = 0.5
ng = 12

[[cdu.device]]
name = "m5n"
kind = "nmos"
d = "n"
g = "gn"
s = "vss"
b = "vss"
w = 16.0
l = 1.5
ng = 8

[[cdu.device]]
name = "m4n"
kind = "nmos"
d = "z"
g = "gn"
s = "vss"
b = "vss"
w = 16.0
l = 1.5
ng = 8

# level shift from node A to the shunt gates, one follower per side
[[cdu.device]]
name = "mfp"
kind = "nmos"
d = "vdd"
g = "ap"
s = "gp"
b = "vss"
w = 32.0
l = 0.5
ng = 16

[[cdu.device]]
name = "mfn"
kind = "nmos"
d = "vdd"
g = "an"
s = "gn"
b = "vss"
w = 32.0
l = 0.5
ng = 16

[[cdu.device]]
name = "msp"
kind = "nmos"
d = "gp"
g = "bl"
s = "vss"
b = "vss"
w = 2.0
l = 3.0
ng = 1

[[cdu.device]]
name = "msn"
kind = "nmos"
d = "gn"
g = "bl"
s = "vss"
b = "vss"
w = 2.0
l = 3.0
ng = 1

# lead-lag compensation of node A: a poly resistor in series with a gate capacitor, one per side
[[cdu.device]]
name = "mcp"
kind = "nmos"
d = "vss"
g = "cp"
s = "vss"
b = "vss"
w = 4.0
l = 4.0
ng = 2

[[cdu.device]]
name = "mcn"
kind = "nmos"
d = "vss"
g = "cn"
s = "vss"
b = "vss"
w = 4.0
l = 4.0
ng = 2

[[cdu.resistor]]
name = "rcp"
kind = "rppd"
p = "ap"
m = "cp"
b = "vss"
w = 0.5
l = 11.5

[[cdu.resistor]]
name = "rcn"
kind = "rppd"
p = "an"
m = "cn"
b = "vss"
w = 0.5
l = 11.5

# regulated cascode on the m3p drain
[[cdu.device]]
name = "m9"
kind = "nmos"
d = "x"
g = "g9"
s = "d3"
b = "vss"
w = 32.0
l = 0.3
ng = 16

[[cdu.device]]
name = "mba"
kind = "pmos"
d = "bl"
g = "p"
s = "bt"
b = "vdd"
w = 16.0
l = 0.5
ng = 8

[[cdu.device]]
name = "mbb"
kind = "pmos"
d = "g9"
g = "d3"
s = "bt"
b = "vdd"
w = 16.0
l = 0.5
ng = 8

[[cdu.device]]
name = "mbl"
kind = "nmos"
d = "bl"
g = "bl"
s = "vss"
b = "vss"
w = 2.0
l = 3.0
ng = 1

[[cdu.device]]
name = "mbo"
kind = "nmos"
d = "g9"
g = "bl"
s = "vss"
b = "vss"
w = 2.0
l = 3.0
ng = 1

# cascode bias
[[cdu.device]]
name = "mvs"
kind = "nmos"
d = "vc"
g = "bl"
s = "vss"
b = "vss"
w = 2.0
l = 3.0
ng = 1

[[cdu.device]]
name = "mvc"
kind = "pmos"
d = "vc"
g = "vc"
s = "vdd"
b = "vdd"
w = 1.0
l = 1.0
ng = 1

# pmos output mirror, cascoded
[[cdu.device]]
name = "m7"
kind = "pmos"
d = "xc"
g = "x"
s = "vdd"
b = "vdd"
w = 20.0
l = 0.75
ng = 10

[[cdu.device]]
name = "m7c"
kind = "pmos"
d = "x"
g = "vc"
s = "xc"
b = "vdd"
w = 20.0
l = 0.3
ng = 10

[[cdu.device]]
name = "m8"
kind = "pmos"
d = "zc"
g = "x"
s = "vdd"
b = "vdd"
w = 20.0
l = 0.75
ng = 10

[[cdu.device]]
name = "m8c"
kind = "pmos"
d = "z"
g = "vc"
s = "zc"
b = "vdd"
w = 20.0
l = 0.3
ng = 10
