# ============================================================================
# right.toml   stand-in that decides every bit of the bench
# ============================================================================
# bits decided, then the delay from CLK falling through mid-supply to the
# middle of each output ramp
bits     = [0, 1, 1, 0, 0, 1, 0, 1]
delay_ps = [60, 60, 60, 60, 60, 60, 60, 60]
slew_ps  = 20
