# ============================================================================
# unknown_key.toml   a target with a key the tool does not know
# ============================================================================
[clk_q]
bench  = "csl_dynamic"
figure = "clk_q_ps"
max    = 160
maximum = 160
