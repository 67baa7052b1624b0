default = 0.5

[[net]]
name   = "OUT"
scale  = 2.0
reason = "above the default, which its rail capacitor takes"

[[net]]
name   = "CLK"
scale  = 0.25
reason = "below the default"
