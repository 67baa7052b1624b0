# ============================================================================
# strips_not_dividing.toml   device of two fingers drawn as three strips
# ============================================================================
cell    = "strips_not_dividing"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "nmos"
groups = [{ devices = ["MN"], strips = 3 }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
