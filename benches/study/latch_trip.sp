* latch_trip: dr_csl_saff latch replica swept on its set input
* ============================================================================
* latch_trip.sp   latch trip level with CLK high and low
* ============================================================================

* vb (the cell's VB) and vpre (its pre-discharge level) come from the runner,
* which includes dr_csl_latch, cut from the schematic, and dr_csl_saff.

* ---------------------------------------------------------------- bias ------
.param vcm = 0.2

Vdd   VDD   0  {vdd}
Vss   VSS   0  0
Vb    VB    0  {vb}
Vclk  CLK   0  {vdd}
Vout  OUT   0  0
Voutb OUTB  0  {vpre}
Vd    D     0  {vcm}
Vdb   DB    0  {vcm}

* ---------------------------------------------------------------- devices ---
Xlatch  OUT OUTB CLK VB VDD VSS  dr_csl_latch

* The whole cell with OUT and OUTB forced through their flattened names is
* the second reading of the trip, with the cell's own VB.
Xdut    CLK D DB Q QB VDD VSS  dr_csl_saff
Vforce  xdut.out   0  0
Vforceb xdut.outb  0  {vpre}

* The sweeps start from the state that OUT sets against: QN high, QBN low.
.nodeset v(xlatch.qn)={vdd} v(xlatch.qbn)=0 v(xdut.qn)={vdd} v(xdut.qbn)=0

.csparam rail = {vdd}

* ---------------------------------------------------------------- sweeps ----
.control
set wr_singlescale
set wr_vecnames
save all @n.xlatch.xmn3.nsg13_lv_nmos[ids] @n.xlatch.xmn4.nsg13_lv_nmos[ids] @n.xlatch.xmnc.nsg13_lv_nmos[ids] @n.xdut.xmn3.nsg13_lv_nmos[ids] @n.xdut.xmn4.nsg13_lv_nmos[ids] @n.xdut.xmnc.nsg13_lv_nmos[ids]

dc Vout 0 $&rail 1m
let qn     = v(xlatch.qn)
let qbn    = v(xlatch.qbn)
let x      = v(xlatch.x)
let mn3_id = @n.xlatch.xmn3.nsg13_lv_nmos[ids]
let mn4_id = @n.xlatch.xmn4.nsg13_lv_nmos[ids]
let mnc_id = @n.xlatch.xmnc.nsg13_lv_nmos[ids]
wrdata latch_high.dat qn qbn x mn3_id mn4_id mnc_id
let points_high = length(qn)
let clock_high  = v(clk)[0]
let vb_high     = v(vb)[0]
let outb_high   = v(outb)[0]

dc Vforce 0 $&rail 1m
let qn     = v(xdut.qn)
let qbn    = v(xdut.qbn)
let x      = v(xdut.x)
let mn3_id = @n.xdut.xmn3.nsg13_lv_nmos[ids]
let mn4_id = @n.xdut.xmn4.nsg13_lv_nmos[ids]
let mnc_id = @n.xdut.xmnc.nsg13_lv_nmos[ids]
wrdata cell_high.dat qn qbn x mn3_id mn4_id mnc_id
let cell_vb_high = v(xdut.vb)[0]

alter vclk dc = 0
dc Vout 0 $&rail 1m
let qn     = v(xlatch.qn)
let qbn    = v(xlatch.qbn)
let x      = v(xlatch.x)
let mn3_id = @n.xlatch.xmn3.nsg13_lv_nmos[ids]
let mn4_id = @n.xlatch.xmn4.nsg13_lv_nmos[ids]
let mnc_id = @n.xlatch.xmnc.nsg13_lv_nmos[ids]
wrdata latch_low.dat qn qbn x mn3_id mn4_id mnc_id
let points_low = length(qn)
let clock_low  = v(clk)[0]
let vb_low     = v(vb)[0]
let outb_low   = v(outb)[0]

dc Vforce 0 $&rail 1m
let qn     = v(xdut.qn)
let qbn    = v(xdut.qbn)
let x      = v(xdut.x)
let mn3_id = @n.xdut.xmn3.nsg13_lv_nmos[ids]
let mn4_id = @n.xdut.xmn4.nsg13_lv_nmos[ids]
let mnc_id = @n.xdut.xmnc.nsg13_lv_nmos[ids]
wrdata cell_low.dat qn qbn x mn3_id mn4_id mnc_id
let cell_vb_low = v(xdut.vb)[0]

echo "points_high = $&dc1.points_high"
echo "clock_high = $&dc1.clock_high"
echo "vb_high = $&dc1.vb_high"
echo "outb_high = $&dc1.outb_high"
echo "cell_vb_high = $&dc2.cell_vb_high"
echo "points_low = $&dc3.points_low"
echo "clock_low = $&dc3.clock_low"
echo "vb_low = $&dc3.vb_low"
echo "outb_low = $&dc3.outb_low"
echo "cell_vb_low = $&dc4.cell_vb_low"
.endc

.end
