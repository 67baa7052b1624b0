* release: dr_csl_saff three decisions with the release read by meas
* ============================================================================
* release.sp   latch release and carried decision read by ngspice
* ============================================================================

* ---------------------------------------------------------------- stimulus --
.param period = 500p
.param edge   = 20p
.param cload  = 5f
.param high   = 0.2125
.param low    = 0.1875

Vdd   VDD  0  {vdd}
Vss   VSS  0  0

* CLK falls at 0.25, 0.75, 1.25 and 1.75 ns. The bits are 1, 0, 0, so
* decision 1 flips Q to 0 and releases QN, and decision 2 repeats 0 and
* releases QBN.
Vclk  CLK  0  pulse({vdd} 0 {period/2 - edge/2} {edge} {edge} {period/2 - edge} {period})
Vd    D    0  pwl(0 {high} {period - edge/2} {high} {period + edge/2} {low})
Vdb   DB   0  pwl(0 {low}  {period - edge/2} {low}  {period + edge/2} {high})

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff
Cq    Q    0  {cload}
Cqb   QB   0  {cload}

.csparam stop = {3.5*period + edge}
.csparam end1 = {2*period - edge/2}
.csparam end2 = {3*period - edge/2}

* ---------------------------------------------------------------- figures ---
.control
set wr_singlescale
set wr_vecnames
tran 1p $&stop 0 2p

let out    = v(xdut.out)
let outb   = v(xdut.outb)
let qn     = v(xdut.qn)
let qbn    = v(xdut.qbn)
let toward = outb - out
let half   = v(vdd)[0] / 2
wrdata release.dat clk d db out outb qn qbn q qb

meas tran fall1     when v(clk)=$&half fall=2
meas tran held1     find qn at=$&fall1
let target1 = held1 + 0.1
meas tran release1  when qn=$&target1 rise=1 from=$&fall1 to=$&end1
meas tran carried1  when toward=0.1 rise=1 from=$&fall1 to=$&end1
meas tran top1      max qn from=$&fall1 to=$&carried1
meas tran top_end1  find qn at=$&carried1

meas tran fall2     when v(clk)=$&half fall=3
meas tran held2     find qbn at=$&fall2
let target2 = held2 + 0.1
meas tran release2  when qbn=$&target2 rise=1 from=$&fall2 to=$&end2
meas tran carried2  when toward=0.1 rise=1 from=$&fall2 to=$&end2
meas tran top2      max qbn from=$&fall2 to=$&carried2
meas tran top_end2  find qbn at=$&carried2
.endc

.end
