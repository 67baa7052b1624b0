* csl_stop: dr_csl_saff holds Q through a long high clock phase
* ============================================================================
* csl_stop.sp   CSL-SAFF state hold with CLK stopped high
* ============================================================================
.include ratings.sp

* ---------------------------------------------------------------- stimulus --
* D and DB each move by a quarter of sens_mvpp, so V(D) - V(DB) is plus or
* minus half of it.
.param period = {1/fclk}
.param edge   = 20p
.param swing  = {sens_mvpp * 1m / 4}
.param one    = {vcm + swing}
.param zero   = {vcm - swing}
.param hold   = 20n
.param turn   = 1n
.param fall3  = {2*period + hold}
.param fall4  = {2.5*period + 2*hold}

Vdd   VDD  0  {vdd}
Vss   VSS  0  0

* Decision 1 falls at period/2 and sets Q high, so decision 2 at 1.5 periods
* (D low) and decision 3 at the end of the first stop (D high) must each flip
* Q. After decisions 2 and 3, CLK rises on time and then stays high for hold.
* The input reverses turn after each of these rising edges.
Vclk  CLK  0  pwl(0 {vdd}
+                 {0.5*period - edge/2}      {vdd}   {0.5*period + edge/2}      0
+                 {1.0*period - edge/2}      0       {1.0*period + edge/2}      {vdd}
+                 {1.5*period - edge/2}      {vdd}   {1.5*period + edge/2}      0
+                 {2.0*period - edge/2}      0       {2.0*period + edge/2}      {vdd}
+                 {fall3 - edge/2}           {vdd}   {fall3 + edge/2}           0
+                 {fall3 + period/2 - edge/2} 0      {fall3 + period/2 + edge/2} {vdd}
+                 {fall4 - edge/2}           {vdd}   {fall4 + edge/2}           0)
Vd    D    0  pwl(0 {one}
+                 {1*period - edge/2}        {one}   {1*period + edge/2}        {zero}
+                 {2*period + turn - edge/2} {zero}  {2*period + turn + edge/2} {one}
+                 {fall3 + period/2 + turn - edge/2} {one}
+                 {fall3 + period/2 + turn + edge/2} {zero})
Vdb   DB   0  pwl(0 {zero}
+                 {1*period - edge/2}        {zero}  {1*period + edge/2}        {one}
+                 {2*period + turn - edge/2} {one}   {2*period + turn + edge/2} {zero}
+                 {fall3 + period/2 + turn - edge/2} {zero}
+                 {fall3 + period/2 + turn + edge/2} {one})

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff
Cq    Q    0  {cload}
Cqb   QB   0  {cload}

.csparam period_s = {period}
.csparam edge_s   = {edge}
.csparam fall3_s  = {fall3}
.csparam fall4_s  = {fall4}

* ---------------------------------------------------------------- figures ---
* A decision is read a period after its CLK fall, as CLK would start to fall
* again at the rated clock, and each stop ends as CLK starts to fall. Q and QB
* are judged from that read to the end of the stop, so a late decision or a
* state lost for a while counts as not held. Held also needs Q to have shown
* the other level before the decision, so an output stuck at a rail is not
* taken for a held one.
.control
save v(q) v(qb) v(vdd)
tran 2p $&fall4_s

let before_low  = 1.5 * period_s - edge_s / 2
let set_low     = 2.5 * period_s - edge_s / 2
let end_low     = fall3_s - edge_s / 2
let set_high    = fall3_s + period_s - edge_s / 2
let end_high    = fall4_s - edge_s / 2
meas tran supply         find v(vdd) at=1p
meas tran q_before_low   find v(q)  at=$&before_low
meas tran qb_before_low  find v(qb) at=$&before_low
meas tran q_max_low      max  v(q)  from=$&set_low  to=$&end_low
meas tran qb_min_low     min  v(qb) from=$&set_low  to=$&end_low
meas tran q_end_low      find v(q)  at=$&end_low
meas tran qb_end_low     find v(qb) at=$&end_low
meas tran q_min_high     min  v(q)  from=$&set_high to=$&end_high
meas tran qb_max_high    max  v(qb) from=$&set_high to=$&end_high
meas tran q_end_high     find v(q)  at=$&end_high
meas tran qb_end_high    find v(qb) at=$&end_high

let half      = supply / 2
let was_high  = (q_before_low gt half) and (qb_before_low lt half)
let was_low   = (q_end_low lt half) and (qb_end_low gt half)
let held_low  = was_high and (q_max_low lt half) and (qb_min_low gt half)
let held_high = was_low and (q_min_high gt half) and (qb_max_high lt half)
print held_low held_high
.endc

.end
