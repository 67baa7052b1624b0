# ============================================================================
# no_key.toml        rule entry without its deck key
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"]
value = 0.18
