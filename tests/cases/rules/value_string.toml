# ============================================================================
# value_string.toml  rule value given as text
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"]
key   = "M1_b"
value = "0.18"
