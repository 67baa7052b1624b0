# ============================================================================
# q_floating.toml   stand-in that leaves Q undriven
# ============================================================================
qb   = [[0, 1.2], [0.5, 1.2], [0.6, 0.0], [3.0, 0.0], [3.1, 1.2], [23.5, 1.2], [23.6, 0.0]]
out  = [[0, 0.0], [0.5, 0.0], [0.6, 1.2], [3.0, 1.2], [3.1, 0.0], [23.5, 0.0], [23.6, 1.2]]
outb = [[0, 1.2], [0.5, 1.2], [0.6, 0.0], [3.0, 0.0], [3.1, 1.2], [23.5, 1.2], [23.6, 0.0]]
tail = [[0, 0.8]]
