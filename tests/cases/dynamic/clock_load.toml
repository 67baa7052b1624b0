# ============================================================================
# clock_load.toml   stand-in with 4 fF from CLK to VSS
# ============================================================================
bits    = [1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1]
rise_ps = 45
fall_ps = 30
slew_ps = 20
devices = ["Cclk  CLK  VSS  4f"]
