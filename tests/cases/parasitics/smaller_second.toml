default = 1.0

[[net]]
name   = "CLK"
scale  = 0.8
reason = "CLK is the larger of the pair"

[[net]]
name   = "OUT"
scale  = 0.35
reason = "OUT is the smaller of the pair"
