# ============================================================================
# late.toml   decisions resolve 12 ns into each hold
# ============================================================================
# Q and QB sit at mid-supply well past the input reversal, then settle
q    = [[0, 0.0], [0.5, 0.0], [0.6, 1.2], [3.0, 1.2], [3.1, 0.6], [15.0, 0.6], [15.5, 0.0],
        [23.5, 0.0], [23.6, 0.6], [35.5, 0.6], [36.0, 1.2]]
qb   = [[0, 1.2], [0.5, 1.2], [0.6, 0.0], [3.0, 0.0], [3.1, 0.6], [15.0, 0.6], [15.5, 1.2],
        [23.5, 1.2], [23.6, 0.6], [35.5, 0.6], [36.0, 0.0]]
out  = [[0, 0.0], [0.5, 0.0], [0.6, 1.2], [3.0, 1.2], [3.1, 0.6], [15.0, 0.6], [15.5, 0.0],
        [23.5, 0.0], [23.6, 0.6], [35.5, 0.6], [36.0, 1.2]]
outb = [[0, 1.2], [0.5, 1.2], [0.6, 0.0], [3.0, 0.0], [3.1, 0.6], [15.0, 0.6], [15.5, 1.2],
        [23.5, 1.2], [23.6, 0.6], [35.5, 0.6], [36.0, 0.0]]
tail = [[0, 0.8]]
