# engine test input: spec/cddita.toml at two corners, one Ib1 and one vag
kit = "ihp-sg13g2"
limits = "tests/cases/limits_two.toml"

[cdu.target]
# |1 - alpha| + 3 sigma of alpha, each path, at every point
track = 0.04
# -3 dB frequency of each path at every point, with the wiring allowance
bw_mhz = 150
# the cdu's part of the 345 uA typical budget: 84 tail, 20 cmfb, 30 bias core and 15 vag replica leave 196
supply_ua = 196
# least margin of node B against both window edges at every point at its core bias
window_mv = 15
# a loop target this cell meets with its network, not the one of spec/cddita.toml
pm_deg = 30
# peaking that a 30 degree loop target allows
peak_db = 6

[cdu.bias]
tt = 1.0
ff_hot = 1.5

# tracking is also held at this bias at every corner, as the rows cdu_track_*_ib_high
[cdu.track_bias]
bias = 1.5

# the headroom ceiling on vag, at tt since this case has no ss_cold
[cdu.headroom]
point = "tt"
bias = 1.0
l = 0.26
gm_id = 12
tail_v = 0.2

# search ranges
[cdu.search]
ib1_ua = [8.75, 8.75, 0.25]
vag = [0.28, 0.28, 0.01]

# wiring capacitance in fF added to each net, summed over the net's pieces in the extracted cdu
# (build/signoff/cddita/netlists/cdu.spice of signoff run signoff/cddita.toml)
[cdu.wiring]
p = 46
n = 40
ap = 72
an = 72
gp = 40
gn = 40
x = 40
rp_ohm = 0
rn_ohm = 0

# device groups at tt and bias 1: length in um and gm/ID in 1/V; the width follows from the group's
# current in whole 2 um fingers
[cdu.group.source]
l = 2.0
gm_id = 12.7

[cdu.group.common_gate]
l = 0.5
gm_id = 19

[cdu.group.shunt]
l = 1.5
gm_id = 12

[cdu.group.follower]
l = 0.5
gm_id = 28

[cdu.group.diode]
l = 3.0
gm_id = 7

[cdu.group.booster]
l = 0.5
gm_id = 17

[cdu.group.cascode]
l = 0.3
gm_id = 22

[cdu.group.mirror]
l = 0.75
gm_id = 10

[cdu.group.mirror_cascode]
l = 0.3
gm_id = 13.5

# follower current of the level shift in units of Ib1, a whole number of sink copies of the booster diode
[cdu.shift]
follower_ratio = 1

# loop points at the typical current, free and loaded
[cdu.loop]
bias = [1]
load_ff = [0, 350]

# lead-lag network on each node A: two resistances and one capacitance to choose from
[cdu.compensation]
r_ohm = [5000, 6000, 1000]
c_ff = [190, 190, 95]
r_width = 0.5
c_length = 4.0
