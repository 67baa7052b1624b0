# ============================================================================
# q_undriven.toml   stand-in that leaves Q undriven
# ============================================================================
qb = [[0, 0.6], [0.35, 0.0], [0.85, 1.2], [21.1, 0.0]]
