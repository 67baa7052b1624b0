# ============================================================================
# rise_slower.toml   stand-in with Q rising 45 ps and falling 30 ps after CLK
# ============================================================================
# bits decided, then the delays from CLK falling through mid-supply to the
# middle of each output ramp
bits    = [1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1]
rise_ps = 45
fall_ps = 30
slew_ps = 20
