# ============================================================================
# budget.toml   clock charge budget of the tests
# ============================================================================
[clock_ff]
wiring = 2.2
gates  = 2.4
miller = 1.0
total  = 6.0
