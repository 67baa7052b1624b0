# ============================================================================
# budget_negative.toml   a negative part
# ============================================================================
[clock_ff]
wiring = 2.2
gates  = 2.4
miller = -1.0
total  = 6.0
