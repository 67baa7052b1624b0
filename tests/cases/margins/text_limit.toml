# ============================================================================
# text_limit.toml   a limit given as text
# ============================================================================
[clk_q]
bench  = "csl_dynamic"
figure = "clk_q_ps"
max    = "160"
