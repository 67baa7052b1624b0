# ============================================================================
# outputs_fall_high.toml   Q and QB both fall early in the second stop
# ============================================================================
q  = [[0, 0.6], [0.35, 1.2], [0.85, 0.0], [21.1, 1.2], [21.95, 0.0]]
qb = [[0, 0.6], [0.35, 0.0], [0.85, 1.2], [21.1, 0.0]]
