# ============================================================================
# between_not_pair.toml   net between two nets that are not a matched pair
# ============================================================================
cell    = "between_not_pair"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]
between = { A = ["Y", "VSS"] }

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "nmos"
groups = [{ devices = ["MN"] }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
