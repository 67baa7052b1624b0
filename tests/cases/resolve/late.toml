# ============================================================================
# late.toml   decision 2 crosses mid-supply 10 ps after its read
# ============================================================================
# The read is 490 ps after CLK falls, so Q is a quarter of the way up there.
bits     = [0, 1, 1, 0, 0, 1, 0, 1]
delay_ps = [60, 500, 60, 60, 60, 60, 60, 60]
slew_ps  = 40
