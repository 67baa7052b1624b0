# ============================================================================
# space_split_garbled.toml   space group split by a string
# ============================================================================
cell    = "space_split_garbled"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "nmos"
groups = [{ devices = ["MN"] }, { space = 0.5, split = "yes" }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
