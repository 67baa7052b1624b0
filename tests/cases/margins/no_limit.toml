# ============================================================================
# no_limit.toml   a target with neither min nor max
# ============================================================================
[clk_q]
bench  = "csl_dynamic"
figure = "clk_q_ps"
unit   = "ps"
