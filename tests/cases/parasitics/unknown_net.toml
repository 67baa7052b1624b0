default = 1.0

[[net]]
name   = "Y"
scale  = 0.5
reason = "a net that the schematic lacks"
