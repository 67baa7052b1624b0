# ============================================================================
# m1b_equal.toml     M1.b equal to the deck
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"]
key   = "M1_b"
value = 0.18
