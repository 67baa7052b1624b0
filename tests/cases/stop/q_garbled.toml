# ============================================================================
# q_garbled.toml   Q step with a word for a level
# ============================================================================
q  = [[0, 0.6], [0.35, 1.2], [0.85, "low"], [21.1, 1.2]]
qb = [[0, 0.6], [0.35, 0.0], [0.85, 1.2], [21.1, 0.0]]
