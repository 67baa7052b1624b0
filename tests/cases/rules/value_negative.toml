# ============================================================================
# value_negative.toml negative rule value
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"]
key   = "M1_b"
value = -0.18
