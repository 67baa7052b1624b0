* csl_resolve: dr_csl_saff eight decisions at the rated clock and sensitivity
* ============================================================================
* csl_resolve.sp   CSL-SAFF decisions at the stated sensitivity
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

Vdd   VDD  0  {vdd}
Vss   VSS  0  0

* CLK starts high and falls at period/2, so decision k falls at (k - 1/2)
* periods. The bits are 0 1 1 0 0 1 0 1 and each one is set around the rising
* edge before its decision, in the pre-discharge phase.
Vclk  CLK  0  pulse({vdd} 0 {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
Vd    D    0  pwl(0 {zero}
+                 {1*period - edge/2} {zero}  {1*period + edge/2} {one}
+                 {3*period - edge/2} {one}   {3*period + edge/2} {zero}
+                 {5*period - edge/2} {zero}  {5*period + edge/2} {one}
+                 {6*period - edge/2} {one}   {6*period + edge/2} {zero}
+                 {7*period - edge/2} {zero}  {7*period + edge/2} {one})
Vdb   DB   0  pwl(0 {one}
+                 {1*period - edge/2} {one}   {1*period + edge/2} {zero}
+                 {3*period - edge/2} {zero}  {3*period + edge/2} {one}
+                 {5*period - edge/2} {one}   {5*period + edge/2} {zero}
+                 {6*period - edge/2} {zero}  {6*period + edge/2} {one}
+                 {7*period - edge/2} {one}   {7*period + edge/2} {zero})

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff
Cq    Q    0  {cload}
Cqb   QB   0  {cload}

.csparam period_s = {period}
.csparam edge_s   = {edge}
.csparam fclk_hz  = {fclk}
.csparam sens     = {sens_mvpp}
.csparam stop     = {8.5*period}

* ---------------------------------------------------------------- figures ---
* Decision k is read as its CLK starts to fall again, (k + 1/2) periods less
* half an edge. A decision is right when Q and QB lie beyond 80 % and 20 % of
* the supply on the side of its bit.
.control
save v(q) v(qb) v(vdd)
tran 2p $&stop

let t1 = 1.5 * period_s - edge_s / 2
let t2 = t1 + period_s
let t3 = t2 + period_s
let t4 = t3 + period_s
let t5 = t4 + period_s
let t6 = t5 + period_s
let t7 = t6 + period_s
let t8 = t7 + period_s
meas tran supply find v(vdd) at=1p
meas tran q1  find v(q)  at=$&t1
meas tran qb1 find v(qb) at=$&t1
meas tran q2  find v(q)  at=$&t2
meas tran qb2 find v(qb) at=$&t2
meas tran q3  find v(q)  at=$&t3
meas tran qb3 find v(qb) at=$&t3
meas tran q4  find v(q)  at=$&t4
meas tran qb4 find v(qb) at=$&t4
meas tran q5  find v(q)  at=$&t5
meas tran qb5 find v(qb) at=$&t5
meas tran q6  find v(q)  at=$&t6
meas tran qb6 find v(qb) at=$&t6
meas tran q7  find v(q)  at=$&t7
meas tran qb7 find v(qb) at=$&t7
meas tran q8  find v(q)  at=$&t8
meas tran qb8 find v(qb) at=$&t8

let high = 0.8 * supply
let low  = 0.2 * supply
let right_ones  = (q2 gt high) * (qb2 lt low) * (q3 gt high) * (qb3 lt low)
+               * (q6 gt high) * (qb6 lt low) * (q8 gt high) * (qb8 lt low)
let right_zeros = (q1 lt low) * (qb1 gt high) * (q4 lt low) * (qb4 gt high)
+               * (q5 lt low) * (qb5 gt high) * (q7 lt low) * (qb7 gt high)
let correct = right_ones * right_zeros
print correct

* The rated figures are stated only where every decision at them is right.
if correct eq 1
  let sensitivity_mvpp = sens
  let fclk_ghz         = fclk_hz / 1e9
  print sensitivity_mvpp fclk_ghz
end
.endc

.end
