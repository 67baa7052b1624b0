# ============================================================================
# nokit.toml         table for a kit not on this machine
# ============================================================================
kit = "nokit"

[rule."M1.b"]
key   = "M1_b"
value = 0.18
