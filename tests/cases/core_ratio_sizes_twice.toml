# two predictions for the point tt
[bias]

[[bias.prediction]]
point = "tt"
ib1_ua = 10.0

[[bias.prediction]]
point = "tt"
ib1_ua = 9.0
