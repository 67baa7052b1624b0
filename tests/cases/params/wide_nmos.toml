# ============================================================================
# wide_nmos.toml   nMOS row wider than the pMOS row above
# ============================================================================
cell    = "wide_nmos"
ports   = ["A", "B", "YN", "YP", "VDD", "VSS"]
outputs = ["YN", "YP"]

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 8.0, l = 0.13, fingers = 8, d = "YN", g = "A", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 1.0, l = 0.13, fingers = 1, d = "YP", g = "B", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "nmos"
groups = [{ devices = ["MN"] }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
