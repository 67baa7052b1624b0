* kit_dfrbp: sg13g2_dfrbp_1 clock load, clock-to-Q, skew and power
* ============================================================================
* kit_dfrbp.sp   kit flip-flop dynamic figures beside csl_dynamic
* ============================================================================

* fclk and cload come from the runner, which includes the kit's standard-cell
* netlist.

* ---------------------------------------------------------------- stimulus --
.param period = {1/fclk}
.param edge   = 20p
.param one    = {vdd}
.param zero   = 0

Vdd   VDD      0  {vdd}
Vss   VSS      0  0
Vrst  RESET_B  0  {vdd}

* The kit flip-flop captures on the rising edge, so CLK is the csl_dynamic
* clock inverted: decision k is the rising edge at (k - 1/2) periods and the
* data change on the falling edges between decisions. The bits are the same,
* 1 0 1 0 1 0 0 0 1 1 1, so Q flips at decisions 2 to 6 and 9.
Vclk  CLK  0  pulse(0 {vdd} {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
Vd    D    0  pwl(0 {one}
+                 {1*period - edge/2} {one}   {1*period + edge/2} {zero}
+                 {2*period - edge/2} {zero}  {2*period + edge/2} {one}
+                 {3*period - edge/2} {one}   {3*period + edge/2} {zero}
+                 {4*period - edge/2} {zero}  {4*period + edge/2} {one}
+                 {5*period - edge/2} {one}   {5*period + edge/2} {zero}
+                 {8*period - edge/2} {zero}  {8*period + edge/2} {one})

* ---------------------------------------------------------------- device ----
Xdut  Q Q_N CLK D RESET_B VDD VSS  sg13g2_dfrbp_1
Cq    Q    0  {cload}
Cqn   Q_N  0  {cload}

* ---------------------------------------------------------------- meter -----
* A second copy on its own supply gives a second reading of the clock charge.
* A constant current discharges its CLK from the supply, slowly enough for
* the clock inverter to follow, and the charge is the current times the time
* taken to reach 0 V. The current stops after 3 ns (6 fC) so that CLK does not
* run far below ground, and the 1 Gohm resistor only sets the starting level.
.param imeter = 2u
.param tmeter = 0.2n
.param dmeter = 3n

Vddm    VDDM  0     {vdd}
Imeter  CLKM  0     pwl(0 0  {tmeter} 0  {tmeter + 1p} {imeter}  {tmeter + dmeter} {imeter}
+                       {tmeter + dmeter + 1p} 0)
Rmeter  CLKM  VDDM  1g
Xmeter  QM QNM CLKM VSS VDDM VDDM VSS  sg13g2_dfrbp_1

.csparam period_s = {period}
.csparam stop     = {11.5*period}
.csparam imeter_a = {imeter}
.csparam start_s  = {tmeter + 0.5p}

* ---------------------------------------------------------------- figures ---
* Clock-to-Q runs from the rising CLK through half the supply to Q through
* half the supply. The clock charge is taken a quarter period either side of
* the falling edges 2 to 5, which do not capture (as the rising edges in
* csl_dynamic), and of the capturing rising edges at decisions 2 to 5. The
* CLK source takes charge back on a falling edge, so that integral is positive.
* The power is taken over the four periods from decision 2 to decision 6.
.control
save v(clk) v(q) v(q_n) v(vdd) i(vclk) i(vdd) v(clkm)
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
meas tran clk2 when v(clk)=$&half rise=1 from=$&a2 to=$&b2
meas tran clk3 when v(clk)=$&half rise=1 from=$&a3 to=$&b3
meas tran clk4 when v(clk)=$&half rise=1 from=$&a4 to=$&b4
meas tran clk5 when v(clk)=$&half rise=1 from=$&a5 to=$&b5
meas tran clk6 when v(clk)=$&half rise=1 from=$&a6 to=$&b6
meas tran clk9 when v(clk)=$&half rise=1 from=$&a9 to=$&b9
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

* falling edges 2 to 5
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
let clock_ff = (charge2 + charge3 + charge4 + charge5) / 4 / supply * 1e15

* rising edges at decisions 2 to 5
meas tran capture2 integ i(vclk) from=$&a2 to=$&b2
meas tran capture3 integ i(vclk) from=$&a3 to=$&b3
meas tran capture4 integ i(vclk) from=$&a4 to=$&b4
meas tran capture5 integ i(vclk) from=$&a5 to=$&b5
let clock_capture_ff = -(capture2 + capture3 + capture4 + capture5) / 4 / supply * 1e15

* meter copy, timed from the middle of the current step
meas tran meter_at when v(clkm)=0 fall=1
let meter_ff = imeter_a * (meter_at - start_s) / supply * 1e15

meas tran current avg i(vdd) from=$&f2 to=$&f6
let power_uw = -current * supply * 1e6

print clock_ff clock_capture_ff meter_ff rise_ps fall_ps clk_q_ps skew_ps power_uw
.endc

.end
