default = 1.0

[[net]]
name   = "CLK"
scale  = 0.35
reason = "CLK is the smaller of the pair"

[[net]]
name   = "OUT"
scale  = 0.8
reason = "OUT is the larger of the pair"
