# ============================================================================
# flips_high.toml   Q and QB flip back halfway through the high hold
# ============================================================================
q    = [[0, 0.0], [0.5, 0.0], [0.6, 1.2], [3.0, 1.2], [3.1, 0.0], [23.5, 0.0], [23.6, 1.2], [33.5, 1.2], [33.6, 0.0]]
qb   = [[0, 1.2], [0.5, 1.2], [0.6, 0.0], [3.0, 0.0], [3.1, 1.2], [23.5, 1.2], [23.6, 0.0], [33.5, 0.0], [33.6, 1.2]]
out  = [[0, 0.0], [0.5, 0.0], [0.6, 1.2], [3.0, 1.2], [3.1, 0.0], [23.5, 0.0], [23.6, 1.2], [33.5, 1.2], [33.6, 0.0]]
outb = [[0, 1.2], [0.5, 1.2], [0.6, 0.0], [3.0, 0.0], [3.1, 1.2], [23.5, 1.2], [23.6, 0.0], [33.5, 0.0], [33.6, 1.2]]
tail = [[0, 0.8]]
