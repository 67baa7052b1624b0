# ============================================================================
# params_text.toml   a bench parameter given as text
# ============================================================================
[resolve_16]
bench    = "csl_resolve"
figure   = "correct"
params   = { sens_mvpp = "16m" }
min      = 1
decision = true
