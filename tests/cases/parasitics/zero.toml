default = 1.0

[[net]]
name   = "CLK"
scale  = 0.0
reason = "no CLK wiring"
