# ============================================================================
# gap_below_act_b.toml   row strip gap just below Act.b
# ============================================================================
cell    = "gap_below_act_b"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "nmos"
gap    = 0.205
groups = [{ devices = ["MN"] }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
