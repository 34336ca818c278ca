# test input: sizes.toml of this revision as hatchsize size wrote it, for the comparison tests
# w is the total width in um over ng fingers of 2 um, l in um

[cdu]
ports = ["vdd", "vss", "ib1", "vb", "p", "n", "z"]
topology = "shifted"
ib1_ua = 8.75
vag = 0.28
# highest vag that leaves the transconductor's tail its headroom, and the input pair's VSG there
vag_ceiling = 0.30205
headroom_vsg = 0.57795
spec_sha256 = "29cf52d4579bba6a3ff10032ebec4d513418edffa005a5718e49da4bc0079a9c"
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
w = 42.0
l = 0.5
ng = 21

[[cdu.device]]
name = "m1n"
kind = "nmos"
d = "an"
g = "vb"
s = "n"
b = "vss"
w = 42.0
l = 0.5
ng = 21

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
w = 66.0
l = 0.5
ng = 33

[[cdu.device]]
name = "mfn"
kind = "nmos"
d = "vdd"
g = "an"
s = "gn"
b = "vss"
w = 66.0
l = 0.5
ng = 33

# follower sinks, copies of the booster load diode
[[cdu.device]]
name = "msp"
kind = "nmos"
d = "gp"
g = "bl"
s = "vss"
b = "vss"
w = 4.0
l = 3.0
ng = 2

[[cdu.device]]
name = "msn"
kind = "nmos"
d = "gn"
g = "bl"
s = "vss"
b = "vss"
w = 4.0
l = 3.0
ng = 2

# lead-lag capacitors on node A
[[cdu.device]]
name = "mcp"
kind = "nmos"
d = "vss"
g = "cp"
s = "vss"
b = "vss"
w = 6.0
l = 4.0
ng = 3

[[cdu.device]]
name = "mcn"
kind = "nmos"
d = "vss"
g = "cn"
s = "vss"
b = "vss"
w = 6.0
l = 4.0
ng = 3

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
l = 4.16


[[cdu.resistor]]
name = "rcn"
kind = "rppd"
p = "an"
m = "cn"
b = "vss"
w = 0.5
l = 4.16

# predicted figures at each point, at the core bias or, kind = track, at the tracking bias;
# bandwidths in MHz with the wiring allowance, resistances in Ohm, margins in V

[[cdu.prediction]]
point = "tt"
kind = "core"
process = "tt"
vdd = 1.2
temp = 27.0
bias = 1.0
alpha_p = 0.99758
alpha_n = 0.99317
sigma_p = 0.010664
sigma_n = 0.0087734
track_p = 0.034412
track_n = 0.033146
bw_p_mhz = 113.37
bw_n_mhz = 158.11
peak_p_db = 0.0
peak_n_db = 0.0
rp = 127.54
rn = 127.54
rz = 60066.0
idd_ua = 209.57
margin_low_p = 0.1155
margin_high_p = 0.24315
margin_source_p = 0.3992
margin_low_n = 0.1155
margin_high_n = 0.24315
margin_source_n = 0.3992
gain_p_db = 43.181
pm_p_deg = 61.289
pm_p_loaded_deg = 51.338
gain_n_db = 43.182
pm_n_deg = 63.409
pm_n_loaded_deg = 52.748
gain_boost_db = 21.272
pm_boost_deg = 75.338
v = {ap = 0.644, an = 0.644, p = 0.2814, n = 0.2814, gp = 0.3718, gn = 0.3718, bt = 0.7767, bl = 0.4973, vc = 0.4062, x = 0.6756, xc = 0.93, zc = 0.9233, d3 = 0.2814, z = 0.2814, vb = 0.6086, ib1 = 0.7346, g9 = 0.6403}

[[cdu.prediction]]
point = "ss_hot"
kind = "core"
process = "ss"
vdd = 1.08
temp = 125.0
bias = 1.1
alpha_p = 0.99445
alpha_n = 0.98938
sigma_p = 0.0083694
sigma_n = 0.0063695
track_p = 0.030662
track_n = 0.029729
bw_p_mhz = 95.033
bw_n_mhz = 122.86
peak_p_db = 0.0
peak_n_db = 0.0
rp = 204.34
rn = 204.34
rz = 61161.0
idd_ua = 227.49
margin_low_p = 0.060239
margin_high_p = 0.20372
margin_source_p = 0.24028
margin_low_n = 0.060239
margin_high_n = 0.20372
margin_source_n = 0.24028
gain_p_db = 39.334
pm_p_deg = 61.07
pm_p_loaded_deg = 52.022
gain_n_db = 39.334
pm_n_deg = 62.93
pm_n_loaded_deg = 53.263
gain_boost_db = 12.429
pm_boost_deg = 84.1
v = {ap = 0.64, an = 0.64, p = 0.2826, n = 0.2826, gp = 0.3939, gn = 0.3939, bt = 0.7604, bl = 0.5731, vc = 0.2345, x = 0.536, xc = 0.7696, zc = 0.7639, d3 = 0.2826, z = 0.2826, vb = 0.5956, ib1 = 0.6039, g9 = 0.6397}

[[cdu.prediction]]
point = "ff_cold"
kind = "core"
process = "ff"
vdd = 1.32
temp = -40.0
bias = 1.0
alpha_p = 0.99999
alpha_n = 0.99485
sigma_p = 0.012542
sigma_n = 0.010729
track_p = 0.037632
track_n = 0.037335
bw_p_mhz = 131.61
bw_n_mhz = 204.06
peak_p_db = 0.0
peak_n_db = 0.0
rp = 85.657
rn = 85.657
rz = 53204.0
idd_ua = 212.25
margin_low_p = 0.14564
margin_high_p = 0.24634
margin_source_p = 0.5661
margin_low_n = 0.14564
margin_high_n = 0.24634
margin_source_n = 0.5661
gain_p_db = 45.637
pm_p_deg = 61.905
pm_p_loaded_deg = 51.643
gain_n_db = 45.638
pm_n_deg = 64.244
pm_n_loaded_deg = 53.18
gain_boost_db = 24.396
pm_boost_deg = 64.149
v = {ap = 0.6238, an = 0.6238, p = 0.2803, n = 0.2803, gp = 0.3498, gn = 0.3498, bt = 0.7715, bl = 0.4498, vc = 0.5879, x = 0.8296, xc = 1.083, zc = 1.075, d3 = 0.2803, z = 0.2803, vb = 0.6032, ib1 = 0.8851, g9 = 0.6259}

[[cdu.prediction]]
point = "ss_cold"
kind = "core"
process = "ss"
vdd = 1.08
temp = -40.0
bias = 0.6
alpha_p = 0.99466
alpha_n = 0.99068
sigma_p = 0.01519
sigma_n = 0.013119
track_p = 0.050914
track_n = 0.048682
bw_p_mhz = 99.034
bw_n_mhz = 135.72
peak_p_db = 0.0
peak_n_db = 0.0
rp = 110.64
rn = 110.64
rz = 77300.0
idd_ua = 123.16
margin_low_p = 0.16477
margin_high_p = 0.40386
margin_source_p = 0.18712
margin_low_n = 0.16477
margin_high_n = 0.40386
margin_source_n = 0.18712
gain_p_db = 40.473
pm_p_deg = 60.649
pm_p_loaded_deg = 49.739
gain_n_db = 40.473
pm_n_deg = 62.811
pm_n_loaded_deg = 51.206
gain_boost_db = 13.558
pm_boost_deg = 78.065
v = {ap = 0.7777, an = 0.7777, p = 0.2838, n = 0.2838, gp = 0.4056, gn = 0.4056, bt = 0.8049, bl = 0.4778, vc = 0.3574, x = 0.5329, xc = 0.9045, zc = 0.9009, d3 = 0.2838, z = 0.2838, vb = 0.6825, ib1 = 0.5785, g9 = 0.7318}

[[cdu.prediction]]
point = "ff_hot"
kind = "core"
process = "ff"
vdd = 1.08
temp = 125.0
bias = 1.5
alpha_p = 0.9988
alpha_n = 0.99006
sigma_p = 0.0075877
sigma_n = 0.0055971
track_p = 0.023962
track_n = 0.02673
bw_p_mhz = 110.29
bw_n_mhz = 146.03
peak_p_db = 0.0
peak_n_db = 0.0
rp = 186.69
rn = 186.69
rz = 43904.0
idd_ua = 312.02
margin_low_p = 0.037883
margin_high_p = 0.050271
margin_source_p = 0.37763
margin_low_n = 0.037883
margin_high_n = 0.050271
margin_source_n = 0.37763
gain_p_db = 39.925
pm_p_deg = 62.795
pm_p_loaded_deg = 54.615
gain_n_db = 39.925
pm_n_deg = 64.689
pm_n_loaded_deg = 55.896
gain_boost_db = 17.45
pm_boost_deg = 79.916
v = {ap = 0.4907, an = 0.4907, p = 0.2779, n = 0.2779, gp = 0.3402, gn = 0.3402, bt = 0.6951, bl = 0.5515, vc = 0.2554, x = 0.6006, xc = 0.7373, zc = 0.7201, d3 = 0.2779, z = 0.2779, vb = 0.5175, ib1 = 0.6751, g9 = 0.5381}

[[cdu.prediction]]
point = "ss_hot_1v32"
kind = "core"
process = "ss"
vdd = 1.32
temp = 125.0
bias = 1.1
alpha_p = 0.99802
alpha_n = 0.99253
sigma_p = 0.0083643
sigma_n = 0.0063366
track_p = 0.027072
track_n = 0.026483
bw_p_mhz = 97.277
bw_n_mhz = 126.21
peak_p_db = 0.0
peak_n_db = 0.0
rp = 197.99
rn = 197.99
rz = 60589.0
idd_ua = 231.12
margin_low_p = 0.058713
margin_high_p = 0.19778
margin_source_p = 0.48689
margin_low_n = 0.058713
margin_high_n = 0.19778
margin_source_n = 0.48689
gain_p_db = 42.367
pm_p_deg = 60.667
pm_p_loaded_deg = 51.502
gain_n_db = 42.369
pm_n_deg = 62.548
pm_n_loaded_deg = 52.745
gain_boost_db = 22.023
pm_boost_deg = 77.057
v = {ap = 0.6333, an = 0.6333, p = 0.2817, n = 0.2817, gp = 0.3951, gn = 0.3951, bt = 0.7938, bl = 0.5756, vc = 0.432, x = 0.7756, xc = 0.9757, zc = 0.9656, d3 = 0.2817, z = 0.2817, vb = 0.5956, ib1 = 0.8439, g9 = 0.6205}

[[cdu.prediction]]
point = "ff_hot_1v32"
kind = "core"
process = "ff"
vdd = 1.32
temp = 125.0
bias = 1.5
alpha_p = 1.0024
alpha_n = 0.99198
sigma_p = 0.0075843
sigma_n = 0.00557
track_p = 0.025122
track_n = 0.024727
bw_p_mhz = 112.06
bw_n_mhz = 149.72
peak_p_db = 0.0
peak_n_db = 0.0
rp = 184.44
rn = 184.44
rz = 43396.0
idd_ua = 316.38
margin_low_p = 0.036521
margin_high_p = 0.044711
margin_source_p = 0.62375
margin_low_n = 0.036521
margin_high_n = 0.044711
margin_source_n = 0.62375
gain_p_db = 41.789
pm_p_deg = 62.702
pm_p_loaded_deg = 54.421
gain_n_db = 41.79
pm_n_deg = 64.587
pm_n_loaded_deg = 55.683
gain_boost_db = 23.498
pm_boost_deg = 71.232
v = {ap = 0.4846, an = 0.4846, p = 0.2771, n = 0.2771, gp = 0.3412, gn = 0.3412, bt = 0.7265, bl = 0.5539, vc = 0.4437, x = 0.8403, xc = 0.946, zc = 0.9136, d3 = 0.2771, z = 0.2771, vb = 0.5175, ib1 = 0.9151, g9 = 0.5214}

[[cdu.prediction]]
point = "tt"
kind = "track"
process = "tt"
vdd = 1.2
temp = 27.0
bias = 1.5
alpha_p = 0.99583
alpha_n = 0.99179
sigma_p = 0.0091388
sigma_n = 0.0073469
track_p = 0.031589
track_n = 0.030252
bw_p_mhz = 136.53
bw_n_mhz = 206.71
peak_p_db = 0.0
peak_n_db = 0.0
rp = 95.995
rn = 95.995
rz = 45382.0
idd_ua = 312.55
margin_low_p = 0.097746
margin_high_p = 0.29292
margin_source_p = 0.32555
margin_low_n = 0.097746
margin_high_n = 0.29292
margin_source_n = 0.32555
v = {ap = 0.6993, an = 0.6993, p = 0.2832, n = 0.2832, gp = 0.4077, gn = 0.4077, bt = 0.801, bl = 0.5593, vc = 0.311, x = 0.6335, xc = 0.8759, zc = 0.8684, d3 = 0.2832, z = 0.2832, vb = 0.627, ib1 = 0.7001, g9 = 0.6643}

[[cdu.prediction]]
point = "ss_hot"
kind = "track"
process = "ss"
vdd = 1.08
temp = 125.0
bias = 1.5
alpha_p = 0.99127
alpha_n = 0.9857
sigma_p = 0.0074319
sigma_n = 0.0054879
track_p = 0.031023
track_n = 0.030761
bw_p_mhz = 108.46
bw_n_mhz = 144.89
peak_p_db = 0.0
peak_n_db = 0.0
rp = 164.88
rn = 164.88
rz = 45389.0
idd_ua = 306.91
margin_low_p = 0.042191
margin_high_p = 0.25553
margin_source_p = 0.1662
margin_low_n = 0.042191
margin_high_n = 0.25553
margin_source_n = 0.1662
v = {ap = 0.6977, an = 0.6977, p = 0.285, n = 0.285, gp = 0.4312, gn = 0.4312, bt = 0.7859, bl = 0.6378, vc = 0.1971, x = 0.4957, xc = 0.7615, zc = 0.7564, d3 = 0.285, z = 0.285, vb = 0.6139, ib1 = 0.5711, g9 = 0.665}

[[cdu.prediction]]
point = "ff_cold"
kind = "track"
process = "ff"
vdd = 1.32
temp = -40.0
bias = 1.5
alpha_p = 0.99877
alpha_n = 0.99418
sigma_p = 0.010677
sigma_n = 0.0089933
track_p = 0.033265
track_n = 0.032803
bw_p_mhz = 158.5
bw_n_mhz = 284.63
peak_p_db = 0.0
peak_n_db = 0.0
rp = 65.235
rn = 65.235
rz = 40365.0
idd_ua = 316.58
margin_low_p = 0.13069
margin_high_p = 0.28567
margin_source_p = 0.50549
margin_low_n = 0.13069
margin_high_n = 0.28567
margin_source_n = 0.50549
v = {ap = 0.6679, an = 0.6679, p = 0.2815, n = 0.2815, gp = 0.3787, gn = 0.3787, bt = 0.7921, bl = 0.4991, vc = 0.4998, x = 0.7933, xc = 1.032, zc = 1.022, d3 = 0.2815, z = 0.2815, vb = 0.6184, ib1 = 0.8556, g9 = 0.6448}

[[cdu.prediction]]
point = "ss_cold"
kind = "track"
process = "ss"
vdd = 1.08
temp = -40.0
bias = 1.5
alpha_p = 0.97925
alpha_n = 0.97637
sigma_p = 0.010569
sigma_n = 0.0088601
track_p = 0.052455
track_n = 0.050206
bw_p_mhz = 152.06
bw_n_mhz = 254.5
peak_p_db = 0.0
peak_n_db = 0.0
rp = 70.941
rn = 70.941
rz = 42089.0
idd_ua = 302.06
margin_low_p = 0.13564
margin_high_p = 0.48826
margin_source_p = 0.06108
margin_low_n = 0.13564
margin_high_n = 0.48826
margin_source_n = 0.06108
v = {ap = 0.8709, an = 0.8709, p = 0.2866, n = 0.2866, gp = 0.4656, gn = 0.4656, bt = 0.8466, bl = 0.58, vc = 0.1993, x = 0.4594, xc = 0.8151, zc = 0.8117, d3 = 0.2866, z = 0.2866, vb = 0.7149, ib1 = 0.5174, g9 = 0.7735}

# window margins of node B of both topologies at the core bias, least of the two sides, in V

[[cdu.fvf]]
name = "plain"
ib1_ua = 10.5
vag = 0.22
chosen = false
tt = {low = 0.0446, high = 0.0392, idd_ua = 212.6}
ss_hot = {low = -0.0115, high = 0.0268, idd_ua = 230.4}
ff_cold = {low = 0.0762, high = 0.0393, idd_ua = 215.3}
ss_cold = {low = 0.0912, high = 0.104, idd_ua = 126.6}
ff_hot = {low = -0.0293, high = -0.035, idd_ua = 316.0}
ss_hot_1v32 = {low = -0.0122, high = 0.0277, idd_ua = 233.6}
ff_hot_1v32 = {low = -0.0299, high = -0.034, idd_ua = 320.4}
missed = ["bw_p_mhz at tt: 104 against 150, short by 46", "bw_n_mhz at tt: 147.8 against 150, short by 2.24", "bw_p_mhz at ss_hot: 82.73 against 150, short by 67.3", "bw_n_mhz at ss_hot: 108 against 150, short by 42", "bw_p_mhz at ff_cold: 122.9 against 150, short by 27.1", "track_p at ss_cold: 0.04168 against 0.04, short by 0.00168", "track_n at ss_cold: 0.04002 against 0.04, short by 2.05e-05", "bw_p_mhz at ss_cold: 93.33 against 150, short by 56.7", "bw_n_mhz at ss_cold: 137.9 against 150, short by 12.1", "bw_p_mhz at ff_hot: 91.68 against 150, short by 58.3", "margin_high_p at ff_hot: -0.03498 against 0, short by 0.035", "bw_n_mhz at ff_hot: 117.2 against 150, short by 32.8", "margin_high_n at ff_hot: -0.03498 against 0, short by 0.035", "bw_p_mhz at ss_hot_1v32: 83.46 against 150, short by 66.5", "bw_n_mhz at ss_hot_1v32: 108.6 against 150, short by 41.4", "bw_p_mhz at ff_hot_1v32: 92.07 against 150, short by 57.9", "margin_high_p at ff_hot_1v32: -0.03402 against 0, short by 0.034", "bw_n_mhz at ff_hot_1v32: 117.8 against 150, short by 32.2", "margin_high_n at ff_hot_1v32: -0.03402 against 0, short by 0.034"]

[[cdu.fvf]]
name = "shifted"
ib1_ua = 8.75
vag = 0.28
chosen = true
tt = {low = 0.116, high = 0.243, idd_ua = 209.6}
ss_hot = {low = 0.0602, high = 0.204, idd_ua = 227.5}
ff_cold = {low = 0.146, high = 0.246, idd_ua = 212.3}
ss_cold = {low = 0.165, high = 0.404, idd_ua = 123.2}
ff_hot = {low = 0.0379, high = 0.0503, idd_ua = 312.0}
ss_hot_1v32 = {low = 0.0587, high = 0.198, idd_ua = 231.1}
ff_hot_1v32 = {low = 0.0365, high = 0.0447, idd_ua = 316.4}
missed = ["bw_p_mhz at tt: 113.4 against 150, short by 36.6", "bw_p_mhz at ss_hot: 95.03 against 150, short by 55", "bw_n_mhz at ss_hot: 122.9 against 150, short by 27.1", "bw_p_mhz at ff_cold: 131.6 against 150, short by 18.4", "track_p at ss_cold: 0.05091 against 0.04, short by 0.0109", "track_n at ss_cold: 0.04868 against 0.04, short by 0.00868", "bw_p_mhz at ss_cold: 99.03 against 150, short by 51", "bw_n_mhz at ss_cold: 135.7 against 150, short by 14.3", "bw_p_mhz at ff_hot: 110.3 against 150, short by 39.7", "bw_n_mhz at ff_hot: 146 against 150, short by 3.97", "bw_p_mhz at ss_hot_1v32: 97.28 against 150, short by 52.7", "bw_n_mhz at ss_hot_1v32: 126.2 against 150, short by 23.8", "bw_p_mhz at ff_hot_1v32: 112.1 against 150, short by 37.9", "bw_n_mhz at ff_hot_1v32: 149.7 against 150, short by 0.284", "track_p at ss_cold at bias 1.5: 0.05245 against 0.04, short by 0.0125", "track_n at ss_cold at bias 1.5: 0.05021 against 0.04, short by 0.0102"]
