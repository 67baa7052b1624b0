# ============================================================================
# unknown_key.toml   deck key absent from the deck
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.z"]
key   = "M1_z"
value = 0.18
