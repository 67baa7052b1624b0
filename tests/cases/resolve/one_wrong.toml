# ============================================================================
# one_wrong.toml   stand-in that decides 0 for the 1 of decision 6
# ============================================================================
bits     = [0, 1, 1, 0, 0, 0, 0, 1]
delay_ps = [60, 60, 60, 60, 60, 60, 60, 60]
slew_ps  = 20
