* on_resistance: dr_csl_saff pre-discharge and equaliser devices alone
* ============================================================================
* on_resistance.sp   MC1, MC2 and MC3 on-resistance at the pre-discharge level
* ============================================================================

* Sizes (w1 l1 ng1 for MC1, then MC2 and MC3) and levels come from the runner:
* vout and voutb are the cell's OUT and OUTB with CLK high, vpre their mean.

* ---------------------------------------------------------------- bias ------
.param step = 10m

Vdd   VDD   0  {vdd}
Vd1   d1    0  {vout}
Vd2   d2    0  {voutb}
Vd3   d3    0  {vpre + step/2}
Vs3   s3    0  {vpre - step/2}

* ---------------------------------------------------------------- devices ---
XMC1  d1  VDD  0   0  sg13_lv_nmos  w={w1}  l={l1}  ng={ng1}
XMC2  d2  VDD  0   0  sg13_lv_nmos  w={w2}  l={l2}  ng={ng2}
XMC3  d3  VDD  s3  0  sg13_lv_nmos  w={w3}  l={l3}  ng={ng3}

.csparam step_v = {step}

* ---------------------------------------------------------------- figures ---
.control
op
let gate     = v(vdd)
let vds_mc1  = v(d1)
let vds_mc2  = v(d2)
let vds_mc3  = v(d3) - v(s3)
let id_mc1   = -i(vd1)
let id_mc2   = -i(vd2)
let id_mc3   = -i(vd3)
let r_mc1    = vds_mc1 / id_mc1
let r_mc2    = vds_mc2 / id_mc2
let r_mc3    = vds_mc3 / id_mc3
let level    = (v(d3) + v(s3)) / 2
print gate vds_mc1 vds_mc2 vds_mc3 id_mc1 id_mc2 id_mc3 r_mc1 r_mc2 r_mc3 level
.endc

.end
