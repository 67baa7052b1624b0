# ============================================================================
# flips_low.toml   Q and QB flip back halfway through the low hold
# ============================================================================
q    = [[0, 0.0], [0.5, 0.0], [0.6, 1.2], [3.0, 1.2], [3.1, 0.0], [13.0, 0.0], [13.1, 1.2]]
qb   = [[0, 1.2], [0.5, 1.2], [0.6, 0.0], [3.0, 0.0], [3.1, 1.2], [13.0, 1.2], [13.1, 0.0]]
out  = [[0, 0.0], [0.5, 0.0], [0.6, 1.2], [3.0, 1.2], [3.1, 0.0], [13.0, 0.0], [13.1, 1.2]]
outb = [[0, 1.2], [0.5, 1.2], [0.6, 0.0], [3.0, 0.0], [3.1, 1.2], [13.0, 1.2], [13.1, 0.0]]
tail = [[0, 0.8]]
