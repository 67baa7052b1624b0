# ============================================================================
# untitled.toml   a limit outside any target table
# ============================================================================
max = 160

[clk_q]
bench  = "csl_dynamic"
figure = "clk_q_ps"
max    = 160
