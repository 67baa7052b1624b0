* decisions: dr_csl_saff nine decisions at the rated clock
* ============================================================================
* decisions.sp   CSL-SAFF waveforms for the sizing conditions
* ============================================================================

* fclk, vcm and vdiff come from the runner.

* ---------------------------------------------------------------- stimulus --
.param period = {1/fclk}
.param edge   = 20p
.param cload  = 5f
.param high   = {vcm + vdiff/2}
.param low    = {vcm - vdiff/2}

Vdd   VDD  0  {vdd}
Vss   VSS  0  0

* CLK starts high and falls at period/2 (50% points). The data bits are
* 1 0 1 1 0 0 1 0 1, one per falling edge, so every transition (1-0, 0-1,
* 1-1, 0-0) occurs and the first bit repeats at the end. Data changes around
* each rising edge, in the pre-discharge phase.
Vclk  CLK  0  pulse({vdd} 0 {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
Vd    D    0  pwl(0 {high}
+                 {1*period - edge/2} {high}  {1*period + edge/2} {low}
+                 {2*period - edge/2} {low}   {2*period + edge/2} {high}
+                 {4*period - edge/2} {high}  {4*period + edge/2} {low}
+                 {6*period - edge/2} {low}   {6*period + edge/2} {high}
+                 {7*period - edge/2} {high}  {7*period + edge/2} {low}
+                 {8*period - edge/2} {low}   {8*period + edge/2} {high})
Vdb   DB   0  pwl(0 {low}
+                 {1*period - edge/2} {low}   {1*period + edge/2} {high}
+                 {2*period - edge/2} {high}  {2*period + edge/2} {low}
+                 {4*period - edge/2} {low}   {4*period + edge/2} {high}
+                 {6*period - edge/2} {high}  {6*period + edge/2} {low}
+                 {7*period - edge/2} {low}   {7*period + edge/2} {high}
+                 {8*period - edge/2} {high}  {8*period + edge/2} {low})

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff
Cq    Q    0  {cload}
Cqb   QB   0  {cload}

* ---------------------------------------------------------------- run -------
* The run ends one edge past the tenth falling edge, so the ninth decision
* can be read before it.
.csparam stop      = {9.5*period + edge}
.csparam frequency = {fclk}
.csparam edge_s    = {edge}
.csparam load_f    = {cload}
.csparam period_s  = {period}

* ---------------------------------------------------------------- figures ---
* Decision 6 (D from 0 to 1) and decision 5 (0 held) are also measured here,
* at times set from the clock period alone, to cross-check the judge. CLK of
* decision 6 rises at 6 periods and falls at 6.5, and the flip pulls QN low
* and Q high.
.control
set wr_singlescale
set wr_vecnames
save all @n.xdut.xmp1.nsg13_lv_pmos[ids] @n.xdut.xmp2.nsg13_lv_pmos[ids] @n.xdut.xmt.nsg13_lv_pmos[ids]
+        @n.xdut.xmp1.nsg13_lv_pmos[vdss] @n.xdut.xmp2.nsg13_lv_pmos[vdss] @n.xdut.xmt.nsg13_lv_pmos[vdss]
tran 1p $&stop 0 2p

let out    = v(xdut.out)
let outb   = v(xdut.outb)
let vb     = v(xdut.vb)
let tail   = v(xdut.tail)
let qn     = v(xdut.qn)
let qbn    = v(xdut.qbn)
let supply = -i(vdd)
let mp1_id = @n.xdut.xmp1.nsg13_lv_pmos[ids]
let mp2_id = @n.xdut.xmp2.nsg13_lv_pmos[ids]
let mt_id  = @n.xdut.xmt.nsg13_lv_pmos[ids]
let mp1_vdss = @n.xdut.xmp1.nsg13_lv_pmos[vdss]
let mp2_vdss = @n.xdut.xmp2.nsg13_lv_pmos[vdss]
let mt_vdss  = @n.xdut.xmt.nsg13_lv_pmos[vdss]
wrdata decisions.dat clk d db out outb vb tail qn qbn q qb supply mp1_id mp2_id mt_id mp1_vdss mp2_vdss mt_vdss

let points   = length(time)
let rail     = v(vdd)[0]
let clock_hz = frequency
let edge_ps  = edge_s * 1e12
let load_ff  = load_f * 1e15
let lowest   = (out + outb - abs(out - outb)) / 2
let highest  = (out + outb + abs(out - outb)) / 2
let over     = highest - tail
let gap      = vb - tail
let half     = rail / 2
let open6    = 6 * period_s
let held6    = 6.5 * period_s - edge_s / 2
let fall6    = 6.5 * period_s
let rise6    = 7 * period_s - edge_s / 2
let held5    = 5.5 * period_s - edge_s / 2
let fall5    = 5.5 * period_s
let read5    = 6.5 * period_s - edge_s / 2
let read6    = 7.5 * period_s - edge_s / 2

* meas max and min skip the interpolated ends of a window, so both ends are
* found as well and the worst of the three is compared.
meas tran out_end6    find out     at=$&rise6
meas tran outb_end6   find outb    at=$&rise6
meas tran tail_end6   find tail    at=$&rise6
meas tran peak6       max  lowest  from=$&fall6 to=$&rise6
meas tran pre6        find highest at=$&held6
meas tran trip6       when qn=$&half fall=1 from=$&fall6 to=$&rise6
meas tran over6       max  over    from=$&fall6 to=$&trip6
meas tran over_fall6  find over    at=$&fall6
meas tran over_trip6  find over    at=$&trip6
meas tran gap6        min  gap     from=$&open6 to=$&trip6
meas tran gap_open6   find gap     at=$&open6
meas tran gap_trip6   find gap     at=$&trip6
meas tran gap_sense6  min  gap     from=$&fall6 to=$&trip6
meas tran gap_fall6   find gap     at=$&fall6
meas tran q_held5     find q       at=$&held5
meas tran q_low5      min  q       from=$&fall5 to=$&read5
meas tran q_high5     max  q       from=$&fall5 to=$&read5
meas tran qb_held5    find qb      at=$&held5
meas tran qb_low5     min  qb      from=$&fall5 to=$&read5
meas tran qb_high5    max  qb      from=$&fall5 to=$&read5

* Q rises exactly once between the falling edge and the read of decision 6,
* and falls nowhere in that window, so a swapped edge fails the run.
meas tran q_rise6     when q=$&half rise=1 from=$&fall6 to=$&read6
meas tran clk_fall6   when clk=$&half fall=1 from=$&open6 to=$&rise6
print points rail clock_hz edge_ps load_ff
.endc

.end
