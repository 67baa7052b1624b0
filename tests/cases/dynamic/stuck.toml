# ============================================================================
# stuck.toml   stand-in whose Q rises once and never flips again
# ============================================================================
bits    = [1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1]
rise_ps = 45
fall_ps = 30
slew_ps = 20
