# ============================================================================
# pmos_below_nmos.toml   pMOS row under the nMOS row
# ============================================================================
cell    = "pmos_below_nmos"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]

[[row]]
kind   = "nmos"
groups = [{ devices = ["MN"] }]
