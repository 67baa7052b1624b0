# ============================================================================
# outputs_fall.toml   Q and QB both fall early in each stop
# ============================================================================
# Both latch nodes rise when the latch lets go, so the output that was high
# falls about 0.7 ns after CLK rises, and each decision sets it again.
q  = [[0, 0.6], [0.35, 1.2], [0.85, 0.0], [21.1, 1.2], [21.95, 0.0]]
qb = [[0, 0.6], [0.35, 0.0], [0.85, 1.2], [1.7, 0.0], [21.1, 0.0]]
