# ============================================================================
# budget_no_miller.toml   the Miller part left out
# ============================================================================
[clock_ff]
wiring = 2.2
gates  = 2.4
total  = 6.0
