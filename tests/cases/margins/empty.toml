# ============================================================================
# empty.toml   no target at all
# ============================================================================
