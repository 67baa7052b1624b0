# ============================================================================
# flag_text.toml   an absolute flag given as text
# ============================================================================
[offset]
bench    = "csl_offset"
figure   = "search_mv"
max      = 0.5
absolute = "true"
