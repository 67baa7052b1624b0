# ============================================================================
# shield_not_list.toml   shielded nets not given as a list
# ============================================================================
cell    = "shield_not_list"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]
shield  = "Y"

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
