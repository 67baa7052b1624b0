# ============================================================================
# flips_high.toml   Q and QB flip back halfway through the second stop
# ============================================================================
q  = [[0, 0.6], [0.35, 1.2], [0.85, 0.0], [21.1, 1.2], [31.0, 0.0]]
qb = [[0, 0.6], [0.35, 0.0], [0.85, 1.2], [21.1, 0.0], [31.0, 1.2]]
