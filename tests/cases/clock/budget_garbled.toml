# ============================================================================
# budget_garbled.toml   a part with a unit after its number
# ============================================================================
[clock_ff]
wiring = 2.2
gates  = 2.4 fF
miller = 1.0
total  = 6.0
