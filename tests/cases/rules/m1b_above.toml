# ============================================================================
# m1b_above.toml     M1.b drawn 5 nm over the deck
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"]
key   = "M1_b"
value = 0.185
