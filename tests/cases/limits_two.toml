# two corners of signoff/cddita.limits.toml, for the engine tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.08
temp = 125
res = "bcs"
cap = "bcs"
