* csl_dynamic: dr_csl_saff clock load, clock-to-Q, skew, glitch and power
* ============================================================================
* csl_dynamic.sp   CSL-SAFF dynamic figures at the rated clock and load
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

* Decision k falls at (k - 1/2) periods. The bits are 1 0 1 0 1 0 0 0 1 1 1:
* Q flips at decisions 2 to 6 and 9, and holds through decisions 7 and 8 (at
* 0) and 10 and 11 (at 1). Each bit is set around the rising edge before its
* decision.
Vclk  CLK  0  pulse({vdd} 0 {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
Vd    D    0  pwl(0 {one}
+                 {1*period - edge/2} {one}   {1*period + edge/2} {zero}
+                 {2*period - edge/2} {zero}  {2*period + edge/2} {one}
+                 {3*period - edge/2} {one}   {3*period + edge/2} {zero}
+                 {4*period - edge/2} {zero}  {4*period + edge/2} {one}
+                 {5*period - edge/2} {one}   {5*period + edge/2} {zero}
+                 {8*period - edge/2} {zero}  {8*period + edge/2} {one})
Vdb   DB   0  pwl(0 {zero}
+                 {1*period - edge/2} {zero}  {1*period + edge/2} {one}
+                 {2*period - edge/2} {one}   {2*period + edge/2} {zero}
+                 {3*period - edge/2} {zero}  {3*period + edge/2} {one}
+                 {4*period - edge/2} {one}   {4*period + edge/2} {zero}
+                 {5*period - edge/2} {zero}  {5*period + edge/2} {one}
+                 {8*period - edge/2} {one}   {8*period + edge/2} {zero})

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff
Cq    Q    0  {cload}
Cqb   QB   0  {cload}

.csparam period_s = {period}
.csparam edge_s   = {edge}
.csparam stop     = {11.5*period}

* ---------------------------------------------------------------- figures ---
* Clock-to-Q runs from CLK through half the supply to Q through half the
* supply. The clock charge is taken over the rising edges 2 to 5, a quarter
* period either side, where the data alternate, and the power over the four
* periods from decision 2 to decision 6.
.control
save v(clk) v(q) v(qb) v(vdd) i(vclk) i(vdd)
tran 1p $&stop

meas tran supply find v(vdd) at=1p
let half = supply / 2
let tick = period_s / 4

let f2 = 1.5 * period_s
let f3 = f2 + period_s
let f4 = f3 + period_s
let f5 = f4 + period_s
let f6 = f5 + period_s
let f7 = f6 + period_s
let f9 = f7 + 2 * period_s
let f10 = f9 + period_s
let a2 = f2 - tick
let b2 = f2 + tick
let a3 = f3 - tick
let b3 = f3 + tick
let a4 = f4 - tick
let b4 = f4 + tick
let a5 = f5 - tick
let b5 = f5 + tick
let a6 = f6 - tick
let b6 = f6 + tick
let a9 = f9 - tick
let b9 = f9 + tick
meas tran clk2 when v(clk)=$&half fall=1 from=$&a2 to=$&b2
meas tran clk3 when v(clk)=$&half fall=1 from=$&a3 to=$&b3
meas tran clk4 when v(clk)=$&half fall=1 from=$&a4 to=$&b4
meas tran clk5 when v(clk)=$&half fall=1 from=$&a5 to=$&b5
meas tran clk6 when v(clk)=$&half fall=1 from=$&a6 to=$&b6
meas tran clk9 when v(clk)=$&half fall=1 from=$&a9 to=$&b9
* A flip that never comes leaves its measure failed and its vector at 0,
* and then no figure that rests on the flips is printed.
let fall2 = 0
let rise3 = 0
let fall4 = 0
let rise5 = 0
let fall6 = 0
let rise9 = 0
meas tran fall2 when v(q)=$&half fall=1 from=$&f2 to=$&f3
meas tran rise3 when v(q)=$&half rise=1 from=$&f3 to=$&f4
meas tran fall4 when v(q)=$&half fall=1 from=$&f4 to=$&f5
meas tran rise5 when v(q)=$&half rise=1 from=$&f5 to=$&f6
meas tran fall6 when v(q)=$&half fall=1 from=$&f6 to=$&f7
meas tran rise9 when v(q)=$&half rise=1 from=$&f9 to=$&f10

let rise_ps = (rise3 - clk3 + rise5 - clk5 + rise9 - clk9) / 3 * 1e12
let fall_ps = (fall2 - clk2 + fall4 - clk4 + fall6 - clk6) / 3 * 1e12
let clk_q_ps = (rise_ps + fall_ps) / 2
let skew_ps  = abs(rise_ps - fall_ps)

* held through decisions 7 and 8 at 0, and 10 and 11 at 1
let h0 = f7 - edge_s / 2
let e0 = f9 - edge_s / 2
let h1 = f10 - edge_s / 2
let e1 = stop
meas tran q_held0  find v(q)  at=$&h0
meas tran qb_held0 find v(qb) at=$&h0
meas tran q_max0   max  v(q)  from=$&h0 to=$&e0
meas tran qb_min0  min  v(qb) from=$&h0 to=$&e0
meas tran q_held1  find v(q)  at=$&h1
meas tran qb_held1 find v(qb) at=$&h1
meas tran q_min1   min  v(q)  from=$&h1 to=$&e1
meas tran qb_max1  max  v(qb) from=$&h1 to=$&e1
meas tran q_low0   min  v(q)  from=$&h0 to=$&e0
meas tran qb_high0 max  v(qb) from=$&h0 to=$&e0
meas tran q_high1  max  v(q)  from=$&h1 to=$&e1
meas tran qb_low1  min  v(qb) from=$&h1 to=$&e1

let up0   = (q_max0 - q_held0 + abs(q_max0 - q_held0)) / 2
let down0 = (q_held0 - q_low0 + abs(q_held0 - q_low0)) / 2
let up0b  = (qb_high0 - qb_held0 + abs(qb_high0 - qb_held0)) / 2
let down0b = (qb_held0 - qb_min0 + abs(qb_held0 - qb_min0)) / 2
let up1   = (q_high1 - q_held1 + abs(q_high1 - q_held1)) / 2
let down1 = (q_held1 - q_min1 + abs(q_held1 - q_min1)) / 2
let up1b  = (qb_max1 - qb_held1 + abs(qb_max1 - qb_held1)) / 2
let down1b = (qb_held1 - qb_low1 + abs(qb_held1 - qb_low1)) / 2
let worst0 = (up0 + down0 + abs(up0 - down0)) / 2
let worst0b = (up0b + down0b + abs(up0b - down0b)) / 2
let worst1 = (up1 + down1 + abs(up1 - down1)) / 2
let worst1b = (up1b + down1b + abs(up1b - down1b)) / 2
let worst_q  = (worst0 + worst1 + abs(worst0 - worst1)) / 2
let worst_qb = (worst0b + worst1b + abs(worst0b - worst1b)) / 2
let glitch_mv = (worst_q + worst_qb + abs(worst_q - worst_qb)) / 2 * 1e3

* clock charge over the rising edges 2 to 5, and power over decisions 2 to 6
let c2 = 2 * period_s - tick
let d2 = 2 * period_s + tick
let c3 = 3 * period_s - tick
let d3 = 3 * period_s + tick
let c4 = 4 * period_s - tick
let d4 = 4 * period_s + tick
let c5 = 5 * period_s - tick
let d5 = 5 * period_s + tick
meas tran charge2 integ i(vclk) from=$&c2 to=$&d2
meas tran charge3 integ i(vclk) from=$&c3 to=$&d3
meas tran charge4 integ i(vclk) from=$&c4 to=$&d4
meas tran charge5 integ i(vclk) from=$&c5 to=$&d5
meas tran current avg i(vdd) from=$&f2 to=$&f6
let clock_ff = -(charge2 + charge3 + charge4 + charge5) / 4 / supply * 1e15
let power_uw = -current * supply * 1e6

print clock_ff power_uw
let flipped = (fall2 gt 0) * (rise3 gt 0) * (fall4 gt 0) * (rise5 gt 0) * (fall6 gt 0) * (rise9 gt 0)
if flipped eq 1
  print rise_ps fall_ps clk_q_ps skew_ps glitch_mv
end
.endc

.end
