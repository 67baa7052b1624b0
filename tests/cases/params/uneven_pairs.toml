# ============================================================================
# uneven_pairs.toml   N + 1 against N finger pairs in both orders
# ============================================================================
# Every net is a port, so each one carries a label in the GDS.

cell    = "uneven_pairs"
ports   = ["GA", "GB", "GC", "GD", "GE", "GF", "DA", "DB", "DC", "DD", "DE", "DF", "VDD", "VSS"]
outputs = []

device = [
  { name = "MA", model = "sg13_lv_pmos", w = 5.0, l = 0.13, fingers = 5, d = "DA", g = "GA", s = "VDD", b = "VDD" },
  { name = "MB", model = "sg13_lv_pmos", w = 4.0, l = 0.13, fingers = 4, d = "DB", g = "GB", s = "VDD", b = "VDD" },
  { name = "MC", model = "sg13_lv_pmos", w = 4.0, l = 0.13, fingers = 4, d = "DC", g = "GC", s = "VDD", b = "VDD" },
  { name = "MD", model = "sg13_lv_pmos", w = 5.0, l = 0.13, fingers = 5, d = "DD", g = "GD", s = "VDD", b = "VDD" },
  { name = "ME", model = "sg13_lv_nmos", w = 1.5, l = 0.13, fingers = 3, d = "DE", g = "GE", s = "VSS", b = "VSS" },
  { name = "MF", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "DF", g = "GF", s = "VSS", b = "VSS" },
]

[[row]]
kind   = "nmos"
groups = [{ pair = ["ME", "MF"] }]

[[row]]
kind   = "pmos"
groups = [{ pair = ["MA", "MB"] }, { pair = ["MC", "MD"] }]
