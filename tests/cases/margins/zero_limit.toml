# ============================================================================
# zero_limit.toml   a limit of zero, which has no margin in percent
# ============================================================================
[offset]
bench  = "csl_offset"
figure = "search_mv"
max    = 0
