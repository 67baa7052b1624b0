# ============================================================================
# budget_unknown.toml   a part that is not a clock part
# ============================================================================
[clock_ff]
wiring = 2.2
gates  = 2.4
miller = 1.0
kick   = 0.5
total  = 6.0
