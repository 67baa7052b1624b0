# ============================================================================
# flips_low.toml   Q and QB flip back halfway through the first stop
# ============================================================================
q  = [[0, 0.6], [0.35, 1.2], [0.85, 0.0], [11.0, 1.2], [21.1, 1.2]]
qb = [[0, 0.6], [0.35, 0.0], [0.85, 1.2], [11.0, 0.0], [21.1, 0.0]]
