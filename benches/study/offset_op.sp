* offset_op: dr_csl_saff small-signal figures for the offset budget
* ============================================================================
* offset_op.sp   CSL-SAFF pre-discharge level and device gm, Id
* ============================================================================

* vcm and vthn (MN1's threshold at this corner) come from the runner.

* ---------------------------------------------------------------- stimulus --
.csparam vthn = {vthn}
.csparam vdd  = {vdd}

Vdd   VDD  0  {vdd}
Vss   VSS  0  0
Vclk  CLK  0  pwl(0 {vdd}  0.5n {vdd}  0.52n 0)
Vd    D    0  {vcm}
Vdb   DB   0  {vcm}

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff

* The latch's balanced state is a solution too, so the operating point is
* given the state that a held Q = 0 leaves.
.nodeset v(xdut.qn)={vdd} v(xdut.qbn)=0

* ---------------------------------------------------------------- CLK high --
* MC1, MC2 and MC3 act while CLK is high, so their figures come from here.
.control
* Made before the first analysis, these two live in the const plot, so the
* transient below can still read them.
let vpre = 0
let vmid = 0
op
let vpre      = (v(xdut.out) + v(xdut.outb)) / 2
let vmid      = (vpre + vthn) / 2
let tail_pre  = v(xdut.tail)
let vb_pre    = v(xdut.vb)
let mc1_gm    = @n.xdut.xmc1.nsg13_lv_nmos[gm]
let mc2_gm    = @n.xdut.xmc2.nsg13_lv_nmos[gm]
let mc1_gds   = @n.xdut.xmc1.nsg13_lv_nmos[gds]
let mc2_gds   = @n.xdut.xmc2.nsg13_lv_nmos[gds]
let mc3_gds   = @n.xdut.xmc3.nsg13_lv_nmos[gds]
let mc1_id    = abs(@n.xdut.xmc1.nsg13_lv_nmos[ids])
let mc2_id    = abs(@n.xdut.xmc2.nsg13_lv_nmos[ids])
let mn1_id_pre = abs(@n.xdut.xmn1.nsg13_lv_nmos[ids])
let mp1_drain = @n.xdut.xmp1.nsg13_lv_pmos[cjd] + @n.xdut.xmp1.nsg13_lv_pmos[cgdol]
echo "vpre = $&vpre"
echo "vmid = $&vmid"
echo "tail_pre = $&tail_pre"
echo "vb_pre = $&vb_pre"
echo "mc1_gm = $&mc1_gm"
echo "mc2_gm = $&mc2_gm"
echo "mc1_gds = $&mc1_gds"
echo "mc2_gds = $&mc2_gds"
echo "mc3_gds = $&mc3_gds"
echo "mc1_id = $&mc1_id"
echo "mc2_id = $&mc2_id"
echo "mn1_id_pre = $&mn1_id_pre"
echo "mp1_drain = $&mp1_drain"

* ---------------------------------------------------------------- evaluate --
* The integration runs from Vpre up to Vthn after the falling edge, so the
* input pair, the sources and MN1, MN2 are read where the outputs' common
* mode passes halfway. rise_ps runs from CLK's half swing to Vthn.
save v(clk) v(xdut.out) v(xdut.outb)
+ @n.xdut.xmi1.nsg13_lv_pmos[gm] @n.xdut.xmi1.nsg13_lv_pmos[ids]
+ @n.xdut.xmi2.nsg13_lv_pmos[gm] @n.xdut.xmi2.nsg13_lv_pmos[ids]
+ @n.xdut.xmp1.nsg13_lv_pmos[gm] @n.xdut.xmp1.nsg13_lv_pmos[ids]
+ @n.xdut.xmp2.nsg13_lv_pmos[gm] @n.xdut.xmp2.nsg13_lv_pmos[ids]
+ @n.xdut.xmn1.nsg13_lv_nmos[gm] @n.xdut.xmn1.nsg13_lv_nmos[ids]
+ @n.xdut.xmn2.nsg13_lv_nmos[gm] @n.xdut.xmn2.nsg13_lv_nmos[ids]
tran 0.5p 0.7n
let common = (v(xdut.out) + v(xdut.outb)) / 2
let half   = vdd / 2
meas tran t_edge when v(clk)=$&half fall=1
meas tran t_mid  when common=$&vmid rise=1 from=0.52n
meas tran t_thn  when common=$&vthn rise=1 from=0.52n
let rise_ps = (t_thn - t_edge) * 1e12
print rise_ps
meas tran mi1_gm find @n.xdut.xmi1.nsg13_lv_pmos[gm]  at=$&t_mid
meas tran mi2_gm find @n.xdut.xmi2.nsg13_lv_pmos[gm]  at=$&t_mid
meas tran mp1_gm find @n.xdut.xmp1.nsg13_lv_pmos[gm]  at=$&t_mid
meas tran mp2_gm find @n.xdut.xmp2.nsg13_lv_pmos[gm]  at=$&t_mid
meas tran mn1_gm find @n.xdut.xmn1.nsg13_lv_nmos[gm]  at=$&t_mid
meas tran mn2_gm find @n.xdut.xmn2.nsg13_lv_nmos[gm]  at=$&t_mid
meas tran mi1_ids find @n.xdut.xmi1.nsg13_lv_pmos[ids] at=$&t_mid
meas tran mi2_ids find @n.xdut.xmi2.nsg13_lv_pmos[ids] at=$&t_mid
meas tran mp1_ids find @n.xdut.xmp1.nsg13_lv_pmos[ids] at=$&t_mid
meas tran mp2_ids find @n.xdut.xmp2.nsg13_lv_pmos[ids] at=$&t_mid
meas tran mn1_ids find @n.xdut.xmn1.nsg13_lv_nmos[ids] at=$&t_mid
meas tran mn2_ids find @n.xdut.xmn2.nsg13_lv_nmos[ids] at=$&t_mid
.endc

.end
