* vth: sg13_lv_nmos and sg13_lv_pmos drain current against gate drive
* ============================================================================
* vth.sp   threshold sweeps of one nMOS and one pMOS
* ============================================================================

* w and l (one finger) come from the runner.

* ---------------------------------------------------------------- bias ------
.param drain = 50m

Vsp   sp   0    {vdd}
Vdn   dn   0    {drain}
Vdp   dp   0    {vdd - drain}
Vgs   gn   0    0

* The pMOS gate follows the sweep downwards from its source, so one sweep
* variable is abs(Vgs) of both devices.
Egp   gp   sp   gn   0  -1

* ---------------------------------------------------------------- devices ---
XMN   dn   gn   0    0    sg13_lv_nmos  w={w}  l={l}  ng=1
XMP   dp   gp   sp   sp   sg13_lv_pmos  w={w}  l={l}  ng=1

* ---------------------------------------------------------------- sweep -----
.dc Vgs 0 {vdd} 1m
.csparam width  = {w}
.csparam length = {l}

* ---------------------------------------------------------------- figures ---
* Currents are written as flowing into each drain, so the nMOS column is
* positive and the pMOS column negative.
.control
set wr_singlescale
set wr_vecnames
run

let id_n      = -i(vdn)
let id_p      = -i(vdp)
let points    = length(id_n)
let supply    = v(sp)[0]
let vds_n     = v(dn)[0]
let vds_p     = v(sp)[0] - v(dp)[0]
let width_um  = width * 1e6
let length_um = length * 1e6
wrdata vth.dat id_n id_p
print points supply vds_n vds_p width_um length_um
.endc

.end
