# ============================================================================
# absolute_min.toml   an absolute target with a min
# ============================================================================
[offset]
bench    = "csl_offset"
figure   = "search_mv"
min      = -0.5
absolute = true
