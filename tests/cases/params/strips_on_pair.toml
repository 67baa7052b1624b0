# ============================================================================
# strips_on_pair.toml   strip count given to a matched pair
# ============================================================================
cell    = "strips_on_pair"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]

device = [
  { name = "MN", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VSS", b = "VSS" },
  { name = "MM", model = "sg13_lv_nmos", w = 1.0, l = 0.13, fingers = 2, d = "A", g = "Y", s = "VSS", b = "VSS" },
  { name = "MP", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "Y", g = "A", s = "VDD", b = "VDD" },
]

[[row]]
kind   = "nmos"
groups = [{ pair = ["MN", "MM"], strips = 2 }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
