# hatchsize tables manifest with a broken line
kit = "ihp-sg13g2"

[files]
".spiceinit" = "56ec1880a943fa481c3c321d62857b6240387e39d5aa8ded403835c34edb515d
