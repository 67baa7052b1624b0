# ============================================================================
# crossed.toml   a min above its max
# ============================================================================
[offset]
bench  = "csl_offset"
figure = "search_mv"
min    = 0.5
max    = -0.5
