# ============================================================================
# unknown_bench.toml   a target on a bench that does not exist
# ============================================================================
[clk_q]
bench  = "csl_unwritten"
figure = "clk_q_ps"
max    = 160
