# ============================================================================
# fingers.toml   sizes that repeat per finger but not in total
# ============================================================================
cell  = "fingers"
ports = ["A", "Y", "VDD", "VSS"]

device = [
  { name = "MP1", model = "sg13_lv_pmos", w = 4.0,  l = 0.50, fingers = 4, d = "Y", g = "A", s = "VDD", b = "VDD" },
  { name = "MP2", model = "sg13_lv_pmos", w = 8.0,  l = 0.50, fingers = 8, d = "Y", g = "A", s = "VDD", b = "VDD" },
  { name = "MP3", model = "sg13_lv_pmos", w = 2.0,  l = 0.50, fingers = 4, d = "Y", g = "A", s = "VDD", b = "VDD" },
  { name = "MN1", model = "sg13_lv_nmos", w = 1.0,  l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MN2", model = "sg13_lv_nmos", w = 1.0,  l = 0.13, fingers = 1, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MN3", model = "sg13_lv_nmos", w = 1.5,  l = 0.13, fingers = 3, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "RB",  model = "rppd",         w = 0.50, l = 23.0, segments = 8, a = "A", b = "VSS" },
]

[[row]]
kind   = "res"
groups = [{ devices = ["RB"] }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP1", "MP2", "MP3"] }]

[[row]]
kind   = "nmos"
groups = [{ devices = ["MN1", "MN2", "MN3"] }]
