# ============================================================================
# standin.toml   targets of the stand-in runs, resolve and dynamic only
# ============================================================================
[resolve_50]
bench    = "csl_resolve"
figure   = "correct"
min      = 1
decision = true

[resolve_16]
bench    = "csl_resolve"
figure   = "correct"
params   = { sens_mvpp = 16 }
min      = 1
decision = true

[clk_q]
bench  = "csl_dynamic"
figure = "clk_q_ps"
max    = 160
unit   = "ps"

[skew]
bench  = "csl_dynamic"
figure = "skew_ps"
max    = 24
unit   = "ps"

[clock_load]
bench  = "csl_dynamic"
figure = "clock_ff"
max    = 6.0
unit   = "fF"
