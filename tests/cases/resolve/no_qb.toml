# ============================================================================
# no_qb.toml   stand-in that leaves QB undriven
# ============================================================================
bits     = [0, 1, 1, 0, 0, 1, 0, 1]
delay_ps = [60, 60, 60, 60, 60, 60, 60, 60]
slew_ps  = 20
drive    = ["q"]
