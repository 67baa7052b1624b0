* sink: dr_csl_saff pre-discharge device current by finger count
* ============================================================================
* sink.sp   MC1 drain current at the pre-discharge level, 1 to most fingers
* ============================================================================

* The finger width and length, the drain level and the largest finger count
* (most) come from the runner. The gate is at VDD, source and bulk at ground.

* ---------------------------------------------------------------- bias ------
.param fingers = 1

Vdd   VDD  0  {vdd}
Vd    d    0  {level}

* ---------------------------------------------------------------- device ----
XMC1  d  VDD  0  0  sg13_lv_nmos  w={finger * fingers}  l={length}  ng={fingers}

.csparam most_n = {most}

* ---------------------------------------------------------------- figures ---
* Each count is a fresh netlist, because the kit's device sets its junction
* areas from ng when the netlist is read. The count lives in the const plot,
* which every op plot sees.
.control
let count = 1
while count le most_n
  alterparam fingers = $&count
  reset
  op
  let id = -i(vd)
  echo "id_$&count = $&id"
  let count = count + 1
end
let gate  = v(vdd)
let drain = v(d)
print gate drain
.endc

.end
