# ============================================================================
# gap_at_act_b.toml   row strip gap at Act.b, control for gap_below_act_b
# ============================================================================
cell    = "gap_at_act_b"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "nmos"
gap    = 0.21
groups = [{ devices = ["MN"], strips = 2 }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
