default = 1.0
