# ============================================================================
# budget_untitled.toml   parts outside the clock_ff table
# ============================================================================
wiring = 2.2
gates  = 2.4
miller = 1.0
total  = 6.0
