# ============================================================================
# supply_load.toml   stand-in drawing 100 uA from VDD to VSS
# ============================================================================
bits    = [1, 0, 1, 0, 1, 0, 0, 0, 1, 1, 1]
rise_ps = 45
fall_ps = 30
slew_ps = 20
devices = ["Iload  VDD  VSS  100u"]
