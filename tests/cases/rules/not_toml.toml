# ============================================================================
# not_toml.toml      table cut off inside an entry
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"
key   = "M1_b"
value = 0.18
