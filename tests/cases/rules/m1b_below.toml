# ============================================================================
# m1b_below.toml     M1.b drawn 5 nm under the deck
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"]
key   = "M1_b"
value = 0.175
