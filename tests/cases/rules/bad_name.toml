# ============================================================================
# bad_name.toml      deck key written as the rule name
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1_b"]
key   = "M1_b"
value = 0.18
