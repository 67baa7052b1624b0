# ============================================================================
# bar_other_net.toml   drain stubs beside a gate bar of the other net
# ============================================================================
# MS and MR of four fingers each stand their gate bars beside drain stubs
# of the other net of the pair that reach the top slot of the channel.

cell    = "bar_other_net"
ports   = ["CLK", "QN", "QBN", "VDD", "VSS"]
outputs = ["QN", "QBN"]
matched = [["OUT", "OUTB"], ["QN", "QBN"]]

device = [
  { name = "MN1", model = "sg13_lv_nmos", w = 4.8, l = 0.13, fingers = 6, d = "OUT",  g = "OUTB", s = "VSS", b = "VSS" },
  { name = "MN2", model = "sg13_lv_nmos", w = 4.8, l = 0.13, fingers = 6, d = "OUTB", g = "OUT",  s = "VSS", b = "VSS" },
  { name = "MC1", model = "sg13_lv_nmos", w = 0.9, l = 0.13, fingers = 3, d = "OUT",  g = "CLK",  s = "VSS", b = "VSS" },
  { name = "MC2", model = "sg13_lv_nmos", w = 0.9, l = 0.13, fingers = 3, d = "OUTB", g = "CLK",  s = "VSS", b = "VSS" },
  { name = "MC3", model = "sg13_lv_nmos", w = 0.8, l = 0.13, fingers = 2, d = "OUT",  g = "CLK",  s = "OUTB", b = "VSS" },
  { name = "MS",  model = "sg13_lv_nmos", w = 4.8, l = 0.13, fingers = 4, d = "QN",   g = "OUT",  s = "VSS", b = "VSS" },
  { name = "MR",  model = "sg13_lv_nmos", w = 4.8, l = 0.13, fingers = 4, d = "QBN",  g = "OUTB", s = "VSS", b = "VSS" },
  { name = "MK1", model = "sg13_lv_nmos", w = 1.2, l = 0.13, fingers = 2, d = "QN",   g = "OUTB", s = "QN",  b = "VSS" },
  { name = "MK2", model = "sg13_lv_nmos", w = 1.2, l = 0.13, fingers = 2, d = "QBN",  g = "OUT",  s = "QBN", b = "VSS" },
  { name = "MP1", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "OUT",  g = "QN",   s = "VDD", b = "VDD" },
  { name = "MP2", model = "sg13_lv_pmos", w = 2.0, l = 0.13, fingers = 2, d = "OUTB", g = "QBN",  s = "VDD", b = "VDD" },
]

pins  = { CLK = "left" }
quiet = ["OUT", "OUTB", "QN", "QBN", "CLK", "VDD", "VSS"]

[[row]]
kind   = "nmos"
flip   = true
groups = [{ devices = ["MC1", "MC2"], split = true }, { pair = ["MN1", "MN2"] }, { devices = ["MC3"] }]

[[row]]
kind   = "nmos"
flip   = true
groups = [{ devices = ["MS", "MR"], split = true }, { devices = ["MK1", "MK2"], split = true }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP1", "MP2"], split = true }]
