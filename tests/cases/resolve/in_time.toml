# ============================================================================
# in_time.toml   decision 2 settles 10 ps before its read
# ============================================================================
bits     = [0, 1, 1, 0, 0, 1, 0, 1]
delay_ps = [60, 460, 60, 60, 60, 60, 60, 60]
slew_ps  = 40
