# ============================================================================
# gap_garbled.toml   row strip gap that is not a length
# ============================================================================
cell    = "gap_garbled"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "nmos"
gap    = "wide"
groups = [{ devices = ["MN"] }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
