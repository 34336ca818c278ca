# ib1_ua of the point tt written as a string
[bias]

[[bias.prediction]]
point = "tt"
ib1_ua = "10.0"
