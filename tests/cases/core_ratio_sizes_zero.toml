# ib1_ua of the point tt is zero
[bias]

[[bias.prediction]]
point = "tt"
ib1_ua = 0.0
