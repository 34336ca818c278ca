kit = "ihp-sg13g2"
limits = "signoff/cddita.limits.toml"
[cdu.target
track = 0.04
