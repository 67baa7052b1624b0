# ============================================================================
# offset.toml   offset targets of the latch stand-in, one without a switch
# ============================================================================
# latch_offset and latch_hysteresis are the latch's own parameters, in V. An
# offset of 200 mV lies beyond the bench's 100 mV span.
[beyond]
bench    = "csl_offset"
figure   = "search_mv"
params   = { latch_offset = 0.2, latch_hysteresis = 0.001 }
max      = 0.5
absolute = true
unit     = "mV"

[offset]
bench    = "csl_offset"
figure   = "search_mv"
params   = { latch_offset = -0.0003, latch_hysteresis = 0.001 }
max      = 0.5
absolute = true
unit     = "mV"

[hysteresis]
bench    = "csl_offset"
figure   = "hysteresis_mv"
params   = { latch_offset = -0.0003, latch_hysteresis = 0.001 }
max      = 2
absolute = true
unit     = "mV"
