* csl_hold: dr_csl_saff holds Q through a long low clock phase
* ============================================================================
* csl_hold.sp   CSL-SAFF state hold with CLK held low
* ============================================================================

* ---------------------------------------------------------------- stimulus --
.param vcm    = 0.2
.param vdiff  = 50m
.param cload  = 5f
.param dlow   = {vcm - vdiff/2}
.param dhigh  = {vcm + vdiff/2}

Vdd   VDD  0  {vdd}
Vss   VSS  0  0

* A first decision at 0.5 ns sets Q high, so the decisions at 3 ns (D low) and
* 23.5 ns (D high) must each flip Q. The input reverses 1 ns after each of these
* edges, and CLK stays low for 20 ns.
Vclk  CLK  0  pwl(0 {vdd}  0.5n {vdd}  0.52n 0  2.5n 0  2.52n {vdd}  3n {vdd}  3.02n 0
+                 23n 0  23.02n {vdd}  23.5n {vdd}  23.52n 0)
Vd    D    0  pwl(0 {dhigh}  2.6n {dhigh}  2.65n {dlow}   4n {dlow}   4.05n {dhigh}
+                 24.5n {dhigh}  24.55n {dlow})
Vdb   DB   0  pwl(0 {dlow}   2.6n {dlow}   2.65n {dhigh}  4n {dhigh}  4.05n {dlow}
+                 24.5n {dlow}   24.55n {dhigh})

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff
Cq    Q    0  {cload}
Cqb   QB   0  {cload}

* ---------------------------------------------------------------- figures ---
* Q is read before each decision, just before the input reverses, and at the
* end of the hold. Held means Q and QB flipped to the captured data and still
* show it at the end, so a late decision is not mistaken for a lost state and
* an output stuck at a rail is not mistaken for a held one.
.control
tran 2p 43.6n

meas tran supply        find v(vdd)        at=0.4n
meas tran q_before_low  find v(q)          at=2.99n
meas tran qb_before_low find v(qb)         at=2.99n
meas tran q_after_low   find v(q)          at=3.95n
meas tran q_end_low_v   find v(q)          at=22.99n
meas tran qb_end_low_v  find v(qb)         at=22.99n
meas tran q_max_low     max  v(q)          from=3.95n  to=22.99n
meas tran v_out_low     find v(xdut.out)   at=22.99n
meas tran v_outb_low    find v(xdut.outb)  at=22.99n
meas tran v_tail_low    find v(xdut.tail)  at=22.99n
meas tran q_before_high find v(q)          at=23.49n
meas tran qb_before_high find v(qb)        at=23.49n
meas tran q_after_high  find v(q)          at=24.45n
meas tran q_end_high_v  find v(q)          at=43.5n
meas tran qb_end_high_v find v(qb)         at=43.5n
meas tran q_min_high    min  v(q)          from=24.45n to=43.5n
meas tran v_out_high    find v(xdut.out)   at=43.5n
meas tran v_outb_high   find v(xdut.outb)  at=43.5n
meas tran v_tail_high   find v(xdut.tail)  at=43.5n

let half      = supply / 2
let was_high  = (q_before_low gt half) and (qb_before_low lt half)
let was_low   = (q_before_high lt half) and (qb_before_high gt half)
let held_low  = was_high and (q_end_low_v lt half) and (qb_end_low_v gt half)
let held_high = was_low and (q_end_high_v gt half) and (qb_end_high_v lt half)
print held_low held_high
.endc

.end
