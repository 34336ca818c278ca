# test input for the wiring allowance, written from sizes.toml of the same revision with Ib1 and the fingers of
# every transistor times 2/3, rounded half up and at least one (the bias mirror kept at 1:4:4:2); w is the total
# width in um over ng fingers of 2 um, l in um

[cdu]
ports = ["vdd", "vss", "ib1", "vb", "p", "n", "z"]
topology = "shifted"
ib1_ua = 5.8333
vag = 0.28

[[cdu.device]]
name = "mpr"
kind = "pmos"
d = "ib1"
g = "ib1"
s = "vdd"
b = "vdd"
w = 14.0
l = 2.0
ng = 7

[[cdu.device]]
name = "mpp"
kind = "pmos"
d = "ap"
g = "ib1"
s = "vdd"
b = "vdd"
w = 56.0
l = 2.0
ng = 28

[[cdu.device]]
name = "mpn"
kind = "pmos"
d = "an"
g = "ib1"
s = "vdd"
b = "vdd"
w = 56.0
l = 2.0
ng = 28

[[cdu.device]]
name = "mpt"
kind = "pmos"
d = "bt"
g = "ib1"
s = "vdd"
b = "vdd"
w = 28.0
l = 2.0
ng = 14

[[cdu.device]]
name = "m1p"
kind = "nmos"
d = "ap"
g = "vb"
s = "p"
b = "vss"
w = 28.0
l = 0.5
ng = 14

[[cdu.device]]
name = "m1n"
kind = "nmos"
d = "an"
g = "vb"
s = "n"
b = "vss"
w = 28.0
l = 0.5
ng = 14

[[cdu.device]]
name = "m2p"
kind = "nmos"
d = "p"
g = "gp"
s = "vss"
b = "vss"
w = 10.0
l = 1.5
ng = 5

[[cdu.device]]
name = "m3p"
kind = "nmos"
d = "d3"
g = "gp"
s = "vss"
b = "vss"
w = 10.0
l = 1.5
ng = 5

[[cdu.device]]
name = "m5n"
kind = "nmos"
d = "n"
g = "gn"
s = "vss"
b = "vss"
w = 10.0
l = 1.5
ng = 5

[[cdu.device]]
name = "m4n"
kind = "nmos"
d = "z"
g = "gn"
s = "vss"
b = "vss"
w = 10.0
l = 1.5
ng = 5

[[cdu.device]]
name = "mfp"
kind = "nmos"
d = "vdd"
g = "ap"
s = "gp"
b = "vss"
w = 44.0
l = 0.5
ng = 22

[[cdu.device]]
name = "mfn"
kind = "nmos"
d = "vdd"
g = "an"
s = "gn"
b = "vss"
w = 44.0
l = 0.5
ng = 22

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

[[cdu.device]]
name = "m9"
kind = "nmos"
d = "x"
g = "g9"
s = "d3"
b = "vss"
w = 20.0
l = 0.3
ng = 10

[[cdu.device]]
name = "mba"
kind = "pmos"
d = "bl"
g = "p"
s = "bt"
b = "vdd"
w = 10.0
l = 0.5
ng = 5

[[cdu.device]]
name = "mbb"
kind = "pmos"
d = "g9"
g = "d3"
s = "bt"
b = "vdd"
w = 10.0
l = 0.5
ng = 5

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
w = 2.0
l = 2.01
ng = 1

[[cdu.device]]
name = "m7"
kind = "pmos"
d = "xc"
g = "x"
s = "vdd"
b = "vdd"
w = 14.0
l = 0.75
ng = 7

[[cdu.device]]
name = "m8"
kind = "pmos"
d = "zc"
g = "x"
s = "vdd"
b = "vdd"
w = 14.0
l = 0.75
ng = 7

[[cdu.device]]
name = "m7c"
kind = "pmos"
d = "x"
g = "vc"
s = "xc"
b = "vdd"
w = 14.0
l = 0.3
ng = 7

[[cdu.device]]
name = "m8c"
kind = "pmos"
d = "z"
g = "vc"
s = "zc"
b = "vdd"
w = 14.0
l = 0.3
ng = 7

[[cdu.resistor]]
name = "rcp"
kind = "rppd"
p = "ap"
m = "cp"
b = "vss"
w = 0.5
l = 4.16

[[cdu.resistor]]
name = "rcn"
kind = "rppd"
p = "an"
m = "cn"
b = "vss"
w = 0.5
l = 4.16
