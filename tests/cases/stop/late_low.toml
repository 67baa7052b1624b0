# ============================================================================
# late_low.toml   decision 2 settles 3 ns into the first stop
# ============================================================================
# Q and QB move a quarter of the way at once, and cross only in the stop
q  = [[0, 0.6], [0.35, 1.2], [0.85, 0.9], [4.0, 0.0], [21.1, 1.2]]
qb = [[0, 0.6], [0.35, 0.0], [0.85, 0.3], [4.0, 1.2], [21.1, 0.0]]
