# ============================================================================
# holds.toml   stand-in that captures at each decision and holds
# ============================================================================
# [time in ns, volts] steps of each node inside the stand-in, each reached
# over 2 ps; the step at 0 is the starting level
q  = [[0, 0.6], [0.35, 1.2], [0.85, 0.0], [21.1, 1.2]]
qb = [[0, 0.6], [0.35, 0.0], [0.85, 1.2], [21.1, 0.0]]
