# ============================================================================
# m1b_subnm.toml     M1.b off the deck by 0.4 nm
# ============================================================================
kit = "ihp-sg13g2"

[rule."M1.b"]
key   = "M1_b"
value = 0.1804
