# ============================================================================
# streets_side_unknown.toml   street on a side that does not exist
# ============================================================================
cell    = "streets_side_unknown"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]
streets = { A = "middle" }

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
