# ============================================================================
# uneven.toml   stand-in whose delay differs at every flip
# ============================================================================
# Rises at decisions 3, 5 and 9 take 40, 50 and 60 ps, falls at 2, 4 and 6
# take 20, 30 and 40 ps, so the means are 50 ps and 30 ps.
bits     = [1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1]
delay_ps = [50, 20, 40, 30, 50, 40, 50, 50, 60, 50, 50]
slew_ps  = 20
