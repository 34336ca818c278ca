# test input: sizes.toml of this revision as hatchsize size wrote it, for the comparison tests
# w is the total width in um over ng fingers of 2 um, l in um

[cdu]
ports = ["vdd", "vss", "ib1", "vb", "p", "n", "z"]
topology = "shifted"
ib1_ua = 8.75
vag = 0.27
spec_sha256 = "80713230b75b6be0d6f176b610665b19a39f3e4baa720c5727a91ae1d1ab5973"
targets_met = false

# bias mirror: Ib1 diode, 4 Ib1 into each node A, 2 Ib1 to the booster
[[cdu.device]]
name = "mpr"
kind = "pmos"
d = "ib1"
g = "ib1"
s = "vdd"
b = "vdd"
w = 22.0
l = 2.0
ng = 11

[[cdu.device]]
name = "mpp"
kind = "pmos"
d = "ap"
g = "ib1"
s = "vdd"
b = "vdd"
w = 88.0
l = 2.0
ng = 44

[[cdu.device]]
name = "mpn"
kind = "pmos"
d = "an"
g = "ib1"
s = "vdd"
b = "vdd"
w = 88.0
l = 2.0
ng = 44

[[cdu.device]]
name = "mpt"
kind = "pmos"
d = "bt"
g = "ib1"
s = "vdd"
b = "vdd"
w = 44.0
l = 2.0
ng = 22

# fvf common-gate devices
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
name = "m1n"
kind = "nmos"
d = "an"
g = "vb"
s = "n"
b = "vss"
w = 24.0
l = 0.5
ng = 12

# fvf shunt devices and their copies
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

# level shift from node A to the shunt gates
[[cdu.device]]
name = "mfp"
kind = "nmos"
d = "vdd"
g = "ap"
s = "gp"
b = "vss"
w = 34.0
l = 0.5
ng = 17

[[cdu.device]]
name = "mfn"
kind = "nmos"
d = "vdd"
g = "an"
s = "gn"
b = "vss"
w = 34.0
l = 0.5
ng = 17

# follower sinks, copies of the booster load diode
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

# lead-lag capacitors on node A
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

# regulated cascode on the m3p drain
[[cdu.device]]
name = "m9"
kind = "nmos"
d = "x"
g = "g9"
s = "d3"
b = "vss"
w = 30.0
l = 0.3
ng = 15

# booster pair, p against d3
[[cdu.device]]
name = "mba"
kind = "pmos"
d = "bl"
g = "p"
s = "bt"
b = "vdd"
w = 14.0
l = 0.5
ng = 7

[[cdu.device]]
name = "mbb"
kind = "pmos"
d = "g9"
g = "d3"
s = "bt"
b = "vdd"
w = 14.0
l = 0.5
ng = 7

# booster load mirror and the cascode bias sink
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

# cascode gate bias of the output mirror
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

# pmos output mirror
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
name = "m8"
kind = "pmos"
d = "zc"
g = "x"
s = "vdd"
b = "vdd"
w = 20.0
l = 0.75
ng = 10

# output mirror cascodes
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
name = "m8c"
kind = "pmos"
d = "z"
g = "vc"
s = "zc"
b = "vdd"
w = 20.0
l = 0.3
ng = 10

# lead-lag resistors on node A, in series with the capacitors
[[cdu.resistor]]
name = "rcp"
kind = "rppd"
p = "ap"
m = "cp"
b = "vss"
w = 0.5
l = 11.54


[[cdu.resistor]]
name = "rcn"
kind = "rppd"
p = "an"
m = "cn"
b = "vss"
w = 0.5
l = 11.54

# predicted figures at each point, at the core bias or, kind = track, at the tracking bias;
# bandwidths in MHz with the wiring allowance, resistances in Ohm, margins in V

[[cdu.prediction]]
point = "tt"
kind = "core"
process = "tt"
vdd = 1.2
temp = 27.0
bias = 1.0
alpha_p = 0.99762
alpha_n = 0.99314
sigma_p = 0.010661
sigma_n = 0.0087702
track_p = 0.034362
track_n = 0.033166
bw_p_mhz = 161.09
bw_n_mhz = 205.9
peak_p_db = 0.020486
peak_n_db = 0.8615
rp = 127.42
rn = 127.42
rz = 59085.0
idd_ua = 192.59
margin_low_p = 0.10452
margin_high_p = 0.24678
margin_source_p = 0.39974
margin_low_n = 0.10452
margin_high_n = 0.24678
margin_source_n = 0.39974
v = {ap = 0.6434, an = 0.6434, p = 0.2707, n = 0.2707, gp = 0.3722, gn = 0.3722, bt = 0.7675, bl = 0.4974, vc = 0.4061, x = 0.6756, xc = 0.9299, zc = 0.923, d3 = 0.2707, z = 0.2707, vb = 0.6235, ib1 = 0.7346, g9 = 0.6276}

[[cdu.prediction]]
point = "ss_hot"
kind = "core"
process = "ss"
vdd = 1.08
temp = 125.0
bias = 1.1
alpha_p = 0.9945
alpha_n = 0.98926
sigma_p = 0.0083355
sigma_n = 0.0063246
track_p = 0.030508
track_n = 0.029711
bw_p_mhz = 126.66
bw_n_mhz = 153.69
peak_p_db = 0.21262
peak_n_db = 0.87371
rp = 201.24
rn = 201.24
rz = 58135.0
idd_ua = 209.06
margin_low_p = 0.048559
margin_high_p = 0.20541
margin_source_p = 0.24096
margin_low_n = 0.048559
margin_high_n = 0.20541
margin_source_n = 0.24096
v = {ap = 0.6393, an = 0.6393, p = 0.2712, n = 0.2712, gp = 0.3944, gn = 0.3944, bt = 0.7512, bl = 0.5732, vc = 0.2344, x = 0.536, xc = 0.7695, zc = 0.7636, d3 = 0.2712, z = 0.2712, vb = 0.6187, ib1 = 0.6039, g9 = 0.6258}

[[cdu.prediction]]
point = "ff_cold"
kind = "core"
process = "ff"
vdd = 1.32
temp = -40.0
bias = 1.0
alpha_p = 1.0
alpha_n = 0.99481
sigma_p = 0.012537
sigma_n = 0.010724
track_p = 0.037645
track_n = 0.03736
bw_p_mhz = 205.57
bw_n_mhz = 274.12
peak_p_db = 0.0
peak_n_db = 0.90748
rp = 86.745
rn = 86.745
rz = 52471.0
idd_ua = 195.06
margin_low_p = 0.13494
margin_high_p = 0.25038
margin_source_p = 0.56651
margin_low_n = 0.13494
margin_high_n = 0.25038
margin_source_n = 0.56651
v = {ap = 0.6234, an = 0.6234, p = 0.2698, n = 0.2698, gp = 0.3501, gn = 0.3501, bt = 0.7624, bl = 0.4499, vc = 0.5878, x = 0.8296, xc = 1.083, zc = 1.075, d3 = 0.2698, z = 0.2698, vb = 0.6135, ib1 = 0.8851, g9 = 0.6138}

[[cdu.prediction]]
point = "ss_cold"
kind = "core"
process = "ss"
vdd = 1.08
temp = -40.0
bias = 0.6
alpha_p = 0.99474
alpha_n = 0.99061
sigma_p = 0.015187
sigma_n = 0.013115
track_p = 0.050818
track_n = 0.048735
bw_p_mhz = 134.29
bw_n_mhz = 169.25
peak_p_db = 0.10715
peak_n_db = 0.98674
rp = 115.17
rn = 115.17
rz = 76382.0
idd_ua = 113.11
margin_low_p = 0.15446
margin_high_p = 0.41011
margin_source_p = 0.18747
margin_low_n = 0.15446
margin_high_n = 0.41011
margin_source_n = 0.18747
v = {ap = 0.7774, an = 0.7774, p = 0.2736, n = 0.2736, gp = 0.406, gn = 0.406, bt = 0.7962, bl = 0.4779, vc = 0.3572, x = 0.5329, xc = 0.9043, zc = 0.9007, d3 = 0.2736, z = 0.2736, vb = 0.6903, ib1 = 0.5785, g9 = 0.7199}

[[cdu.prediction]]
point = "ff_hot"
kind = "core"
process = "ff"
vdd = 1.08
temp = 125.0
bias = 1.5
alpha_p = 0.99884
alpha_n = 0.98962
sigma_p = 0.0075236
sigma_n = 0.0055097
track_p = 0.023731
track_n = 0.026907
bw_p_mhz = 153.47
bw_n_mhz = 190.76
peak_p_db = 0.079358
peak_n_db = 0.73946
rp = 187.1
rn = 187.1
rz = 39921.0
idd_ua = 287.31
margin_low_p = 0.025939
margin_high_p = 0.04926
margin_source_p = 0.37827
margin_low_n = 0.025939
margin_high_n = 0.04926
margin_source_n = 0.37827
v = {ap = 0.49, an = 0.49, p = 0.2663, n = 0.2663, gp = 0.3409, gn = 0.3409, bt = 0.6864, bl = 0.5517, vc = 0.2553, x = 0.6006, xc = 0.7372, zc = 0.7199, d3 = 0.2663, z = 0.2663, vb = 0.5429, ib1 = 0.6751, g9 = 0.5242}

[[cdu.prediction]]
point = "ss_hot_1v32"
kind = "core"
process = "ss"
vdd = 1.32
temp = 125.0
bias = 1.1
alpha_p = 0.99804
alpha_n = 0.99241
sigma_p = 0.0083287
sigma_n = 0.0062895
track_p = 0.026942
track_n = 0.026456
bw_p_mhz = 130.02
bw_n_mhz = 158.13
peak_p_db = 0.21867
peak_n_db = 0.89927
rp = 194.1
rn = 194.1
rz = 57434.0
idd_ua = 212.43
margin_low_p = 0.046955
margin_high_p = 0.19943
margin_source_p = 0.48758
margin_low_n = 0.046955
margin_high_n = 0.19943
margin_source_n = 0.48758
v = {ap = 0.6327, an = 0.6327, p = 0.2703, n = 0.2703, gp = 0.3957, gn = 0.3957, bt = 0.7842, bl = 0.5756, vc = 0.4319, x = 0.7756, xc = 0.9756, zc = 0.9654, d3 = 0.2703, z = 0.2703, vb = 0.6187, ib1 = 0.8439, g9 = 0.607}

[[cdu.prediction]]
point = "ff_hot_1v32"
kind = "core"
process = "ff"
vdd = 1.32
temp = 125.0
bias = 1.5
alpha_p = 1.0024
alpha_n = 0.99152
sigma_p = 0.0075166
sigma_n = 0.0054773
track_p = 0.024936
track_n = 0.024913
bw_p_mhz = 156.58
bw_n_mhz = 195.72
peak_p_db = 0.067874
peak_n_db = 0.75927
rp = 185.12
rn = 185.12
rz = 39289.0
idd_ua = 291.42
margin_low_p = 0.024508
margin_high_p = 0.043674
margin_source_p = 0.62438
margin_low_n = 0.024508
margin_high_n = 0.043674
margin_source_n = 0.62438
v = {ap = 0.4839, an = 0.4839, p = 0.2654, n = 0.2654, gp = 0.3419, gn = 0.3419, bt = 0.7167, bl = 0.5539, vc = 0.4436, x = 0.8403, xc = 0.946, zc = 0.9134, d3 = 0.2654, z = 0.2654, vb = 0.5429, ib1 = 0.9151, g9 = 0.5077}

[[cdu.prediction]]
point = "tt"
kind = "track"
process = "tt"
vdd = 1.2
temp = 27.0
bias = 1.5
alpha_p = 0.99587
alpha_n = 0.99175
sigma_p = 0.0091127
sigma_n = 0.0073142
track_p = 0.031468
track_n = 0.030192
bw_p_mhz = 216.9
bw_n_mhz = 288.02
peak_p_db = 0.0
peak_n_db = 0.70401
rp = 95.724
rn = 95.724
rz = 44353.0
idd_ua = 287.18
margin_low_p = 0.086595
margin_high_p = 0.29418
margin_source_p = 0.32613
margin_low_n = 0.086595
margin_high_n = 0.29418
margin_source_n = 0.32613
v = {ap = 0.6987, an = 0.6987, p = 0.2723, n = 0.2723, gp = 0.4081, gn = 0.4081, bt = 0.7918, bl = 0.5594, vc = 0.3108, x = 0.6335, xc = 0.8758, zc = 0.8681, d3 = 0.2723, z = 0.2723, vb = 0.645, ib1 = 0.7001, g9 = 0.6515}

[[cdu.prediction]]
point = "ss_hot"
kind = "track"
process = "ss"
vdd = 1.08
temp = 125.0
bias = 1.5
alpha_p = 0.99134
alpha_n = 0.98546
sigma_p = 0.0073878
sigma_n = 0.0054277
track_p = 0.030825
track_n = 0.03082
bw_p_mhz = 153.42
bw_n_mhz = 192.84
peak_p_db = 0.014498
peak_n_db = 0.60872
rp = 162.3
rn = 162.3
rz = 41847.0
idd_ua = 281.93
margin_low_p = 0.030272
margin_high_p = 0.255
margin_source_p = 0.16681
margin_low_n = 0.030272
margin_high_n = 0.255
margin_source_n = 0.16681
v = {ap = 0.697, an = 0.697, p = 0.2734, n = 0.2734, gp = 0.4319, gn = 0.4319, bt = 0.7772, bl = 0.6381, vc = 0.197, x = 0.4957, xc = 0.7614, zc = 0.7561, d3 = 0.2734, z = 0.2734, vb = 0.6401, ib1 = 0.5711, g9 = 0.6508}

[[cdu.prediction]]
point = "ff_cold"
kind = "track"
process = "ff"
vdd = 1.32
temp = -40.0
bias = 1.5
alpha_p = 0.9988
alpha_n = 0.99413
sigma_p = 0.010671
sigma_n = 0.0089864
track_p = 0.033211
track_n = 0.032826
bw_p_mhz = 282.28
bw_n_mhz = 381.43
peak_p_db = 0.0
peak_n_db = 1.1332
rp = 66.015
rn = 66.015
rz = 39736.0
idd_ua = 290.89
margin_low_p = 0.11987
margin_high_p = 0.28759
margin_source_p = 0.50593
margin_low_n = 0.11987
margin_high_n = 0.28759
margin_source_n = 0.50593
v = {ap = 0.6675, an = 0.6675, p = 0.2709, n = 0.2709, gp = 0.3791, gn = 0.3791, bt = 0.783, bl = 0.4992, vc = 0.4997, x = 0.7933, xc = 1.032, zc = 1.022, d3 = 0.2709, z = 0.2709, vb = 0.6314, ib1 = 0.8556, g9 = 0.6326}

[[cdu.prediction]]
point = "ss_cold"
kind = "track"
process = "ss"
vdd = 1.08
temp = -40.0
bias = 1.5
alpha_p = 0.9794
alpha_n = 0.97634
sigma_p = 0.010563
sigma_n = 0.0088523
track_p = 0.052287
track_n = 0.050216
bw_p_mhz = 259.12
bw_n_mhz = 354.0
peak_p_db = 0.0
peak_n_db = 0.72639
rp = 75.552
rn = 75.552
rz = 41469.0
idd_ua = 277.27
margin_low_p = 0.12524
margin_high_p = 0.49033
margin_source_p = 0.061496
margin_low_n = 0.12524
margin_high_n = 0.49033
margin_source_n = 0.061496
v = {ap = 0.8705, an = 0.8705, p = 0.2764, n = 0.2764, gp = 0.466, gn = 0.466, bt = 0.8381, bl = 0.5802, vc = 0.199, x = 0.4594, xc = 0.8148, zc = 0.8114, d3 = 0.2764, z = 0.2764, vb = 0.7282, ib1 = 0.5174, g9 = 0.7615}

# window margins of node B of both topologies at the core bias, least of the two sides, in V

[[cdu.fvf]]
name = "plain"
ib1_ua = 9.5
vag = 0.27
chosen = false
tt = {low = 0.0902, high = -0.0161, idd_ua = 192.3}
ss_hot = {low = 0.0328, high = -0.0307, idd_ua = 208.5}
ff_cold = {low = 0.122, high = -0.0159, idd_ua = 194.8}
ss_cold = {low = 0.138, high = 0.0504, idd_ua = 114.5}
ff_hot = {low = 0.00784, high = -0.0913, idd_ua = 286.1}
ss_hot_1v32 = {low = 0.0321, high = -0.0297, idd_ua = 211.4}
ff_hot_1v32 = {low = 0.00732, high = -0.0904, idd_ua = 290.0}
missed = ["bw_p_mhz at tt: 103.1 against 150, short by 46.9", "margin_high_p at tt: -0.0161 against 0, short by 0.0161", "bw_n_mhz at tt: 146.8 against 150, short by 3.24", "margin_high_n at tt: -0.0161 against 0, short by 0.0161", "bw_p_mhz at ss_hot: 84.37 against 150, short by 65.6", "margin_high_p at ss_hot: -0.03066 against 0, short by 0.0307", "bw_n_mhz at ss_hot: 112.7 against 150, short by 37.3", "margin_high_n at ss_hot: -0.03066 against 0, short by 0.0307", "bw_p_mhz at ff_cold: 121 against 150, short by 29", "margin_high_p at ff_cold: -0.01589 against 0, short by 0.0159", "margin_high_n at ff_cold: -0.01589 against 0, short by 0.0159", "track_p at ss_cold: 0.04348 against 0.04, short by 0.00348", "track_n at ss_cold: 0.04189 against 0.04, short by 0.00189", "bw_p_mhz at ss_cold: 92.95 against 150, short by 57.1", "bw_n_mhz at ss_cold: 137.7 against 150, short by 12.3", "track_n at ff_hot: 0.0402 against 0.04, short by 0.000203", "bw_p_mhz at ff_hot: 91.35 against 150, short by 58.6", "margin_high_p at ff_hot: -0.09127 against 0, short by 0.0913", "bw_n_mhz at ff_hot: 120.8 against 150, short by 29.2", "margin_high_n at ff_hot: -0.09127 against 0, short by 0.0913", "bw_p_mhz at ss_hot_1v32: 85.29 against 150, short by 64.7", "margin_high_p at ss_hot_1v32: -0.02973 against 0, short by 0.0297", "bw_n_mhz at ss_hot_1v32: 113.5 against 150, short by 36.5", "margin_high_n at ss_hot_1v32: -0.02973 against 0, short by 0.0297", "bw_p_mhz at ff_hot_1v32: 91.99 against 150, short by 58", "margin_high_p at ff_hot_1v32: -0.09045 against 0, short by 0.0904", "bw_n_mhz at ff_hot_1v32: 121.7 against 150, short by 28.3", "margin_high_n at ff_hot_1v32: -0.09045 against 0, short by 0.0904"]

[[cdu.fvf]]
name = "shifted"
ib1_ua = 8.75
vag = 0.27
chosen = true
tt = {low = 0.105, high = 0.247, idd_ua = 192.6}
ss_hot = {low = 0.0486, high = 0.205, idd_ua = 209.1}
ff_cold = {low = 0.135, high = 0.25, idd_ua = 195.1}
ss_cold = {low = 0.154, high = 0.41, idd_ua = 113.1}
ff_hot = {low = 0.0259, high = 0.0493, idd_ua = 287.3}
ss_hot_1v32 = {low = 0.047, high = 0.199, idd_ua = 212.4}
ff_hot_1v32 = {low = 0.0245, high = 0.0437, idd_ua = 291.4}
missed = ["bw_p_mhz at ss_hot: 126.7 against 150, short by 23.3", "track_p at ss_cold: 0.05082 against 0.04, short by 0.0108", "track_n at ss_cold: 0.04874 against 0.04, short by 0.00874", "bw_p_mhz at ss_cold: 134.3 against 150, short by 15.7", "bw_p_mhz at ss_hot_1v32: 130 against 150, short by 20", "track_p at ss_cold at bias 1.5: 0.05229 against 0.04, short by 0.0123", "track_n at ss_cold at bias 1.5: 0.05022 against 0.04, short by 0.0102"]
