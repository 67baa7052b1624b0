* predischarge: dr_csl_saff operating points with CLK held high and low
* ============================================================================
* predischarge.sp   CSL-SAFF levels and static current per input case
* ============================================================================

* ---------------------------------------------------------------- stimulus --
.param vcm   = 0.2
.param vdiff = 0
.param clock = {vdd}

Vdd   VDD  0  {vdd}
Vss   VSS  0  0
Vclk  CLK  0  pwl(0 {vdd}  0.5n {vdd}  0.52n {clock})
Vd    D    0  {vcm + vdiff/2}
Vdb   DB   0  {vcm - vdiff/2}

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff

* With CLK high and OUT, OUTB low the latch is bistable, and an operating point
* without a hint lands on its balanced state (QN = QBN), which draws more
* current than either held state. The hint is the state that D > DB sets.
.nodeset v(xdut.qn)=0 v(xdut.qbn)={vdd}

* ---------------------------------------------------------------- CLK high --
* Case names give the common mode in cV and the signed difference D - DB in
* mV (p plus, n minus). c20_0 is the reference point for the replica benches
* and c20_p25 the MC3 cross-check. The 25 mV cases match the inputs of the
* decision runs, whose levels at the falling edge are set against them.
* The model gives ids of a pMOS conducting from source to drain as positive,
* so the source currents are printed as read, with the sign of the supply.
.control
set names  = ( c10_p200 c10_n200 c10_p25 c10_n25 c30_p200 c30_n200 c30_p25 c30_n25 c20_0 c20_p25 c20_n25 c15_p25 c15_n25 c25_p25 c25_n25 )
set levels = ( 0.10     0.10     0.10    0.10    0.30     0.30     0.30    0.30    0.20  0.20    0.20    0.15    0.15    0.25    0.25    )
set diffs  = ( 0.2      -0.2     0.025   -0.025  0.2      -0.2     0.025   -0.025  0     0.025   -0.025  0.025   -0.025  0.025   -0.025  )

let index = 1
foreach name $names
  alterparam vcm   = $levels[$&index]
  alterparam vdiff = $diffs[$&index]
  reset
  op

  let clock_v  = v(clk)
  let d_v      = v(d)
  let db_v     = v(db)
  let out_v    = v(xdut.out)
  let outb_v   = v(xdut.outb)
  let vb_v     = v(xdut.vb)
  let tail_v   = v(xdut.tail)
  let qn_v     = v(xdut.qn)
  let qbn_v    = v(xdut.qbn)
  let supply_a = -i(vdd)
  let mc1_a    = @n.xdut.xmc1.nsg13_lv_nmos[ids]
  let mc2_a    = @n.xdut.xmc2.nsg13_lv_nmos[ids]
  let mc3_a    = @n.xdut.xmc3.nsg13_lv_nmos[ids]
  let mb1_a    = @n.xdut.xmb1.nsg13_lv_pmos[ids]
  let mp1_a    = @n.xdut.xmp1.nsg13_lv_pmos[ids]
  let mp2_a    = @n.xdut.xmp2.nsg13_lv_pmos[ids]
  let mt_a     = @n.xdut.xmt.nsg13_lv_pmos[ids]
  let mps1_a   = @n.xdut.xmps1.nsg13_lv_pmos[ids]
  let mps2_a   = @n.xdut.xmps2.nsg13_lv_pmos[ids]
  echo "clk_$name = $&clock_v"
  echo "d_$name = $&d_v"
  echo "db_$name = $&db_v"
  echo "out_$name = $&out_v"
  echo "outb_$name = $&outb_v"
  echo "vb_$name = $&vb_v"
  echo "tail_$name = $&tail_v"
  echo "qn_$name = $&qn_v"
  echo "qbn_$name = $&qbn_v"
  echo "supply_$name = $&supply_a"
  echo "mc1_$name = $&mc1_a"
  echo "mc2_$name = $&mc2_a"
  echo "mc3_$name = $&mc3_a"
  echo "mb1_$name = $&mb1_a"
  echo "mp1_$name = $&mp1_a"
  echo "mp2_$name = $&mp2_a"
  echo "mt_$name = $&mt_a"
  echo "mps1_$name = $&mps1_a"
  echo "mps2_$name = $&mps2_a"
  let index = index + 1
end

* ---------------------------------------------------------------- CLK low ---
* CLK falls at 0.5 ns and the state is read 2.5 ns later, because an operating
* point with CLK low finds the SA's balanced state instead of a decision. The
* current at 2 ns shows whether it has settled.
alterparam vcm   = 0.2
alterparam vdiff = 0.025
alterparam clock = 0
reset
tran 2p 3n

let supply = -i(vdd)
meas tran clk_held          find v(clk)        at=3n
meas tran d_held            find v(d)          at=3n
meas tran db_held           find v(db)         at=3n
meas tran out_held          find v(xdut.out)   at=3n
meas tran outb_held         find v(xdut.outb)  at=3n
meas tran vb_held           find v(xdut.vb)    at=3n
meas tran tail_held         find v(xdut.tail)  at=3n
meas tran qn_held           find v(xdut.qn)    at=3n
meas tran qbn_held          find v(xdut.qbn)   at=3n
meas tran supply_held       find supply        at=3n
meas tran supply_held_early find supply        at=2n
.endc

.end
