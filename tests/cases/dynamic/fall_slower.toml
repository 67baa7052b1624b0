# ============================================================================
# fall_slower.toml   stand-in with Q rising 30 ps and falling 45 ps after CLK
# ============================================================================
bits    = [1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1]
rise_ps = 30
fall_ps = 45
slew_ps = 20
