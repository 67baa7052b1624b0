# ============================================================================
# value_boolean.toml boolean rule value
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"]
key   = "M1_b"
value = true
