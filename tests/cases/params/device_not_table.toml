# ============================================================================
# device_not_table.toml   device entry that is not a list of tables
# ============================================================================
cell    = "device_not_table"
ports   = ["A", "Y", "VDD", "VSS"]
outputs = ["Y"]

device = 3

[[row]]
kind   = "nmos"
groups = [{ devices = ["MN"] }]

[[row]]
kind   = "pmos"
groups = [{ devices = ["MP"] }]
