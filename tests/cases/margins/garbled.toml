# ============================================================================
# garbled.toml   a limit with a unit after its number
# ============================================================================
[clk_q]
bench  = "csl_dynamic"
figure = "clk_q_ps"
max    = 160 ps
