.. ======================================================================
.. sizing.rst    dr_csl_saff sizing study
.. ======================================================================

=========================
dr_csl_saff sizing study
=========================

The seed paper on current-steering sense amplifiers sizes its CSL-SAFF by
three conditions (sections 5.1 and 5.2). This study re-derives them from the
SG13G2 models for sg13_lv devices at 1.2 V, adds a fourth for the tail
source, and gives the sizes that the generator now draws. The sizes were
chosen on a copy of the schematic that carries the wiring of the last drawn
layout (section 7), because a sizing chosen on the bare schematic lost its
rating after extraction. Sections 2 to 6 give the figures of the bare
schematic, cells/dr_csl_saff/dr_csl_saff.spice, and section 7 those of the
wiring schematic and of Magic's netlist. The runs behind every figure are
listed in section 8.


1 Design
========

1.1 Operation
-------------

While CLK is high, MC1 and MC2 pull OUT and OUTB down to the pre-discharge
level and MC3 equalises them, and MNC lets MN3 and MN4 hold the latch. At
the falling edge the current sources MP1 and MP2 (Id each) and the input
pair on the tail source MT (Is) charge OUT and OUTB, and MN1 and MN2
regenerate the difference. The winner rises toward TAIL, and the latch input
MS or MR that it drives pulls its latch node low. MNC is off during
evaluation, so the other latch node rises through its load MPS1 or MPS2
without waiting. Q follows D, and Q and QB hold while CLK is high.

The low latch node jumps when MNC turns off, and it couples through the
gate-drain capacitance of MS or MR into the SA output that won the last
decision. MK1 and MK2 are nMOS capacitors that give the other SA output the
same coupling from the same latch node. Their drains are on the latch node
and their sources on the private nodes K1 and K2, so no device has its drain
and source on one net, and Magic extracts their junctions as drawn
(section 7.6).

1.2 Devices
-----------

The devices are sized as given in the following table. Widths are totals,
drawn as equal fingers, and every matched pair has an even finger count. The
sizing that the cell had before this study's last round is given beside it.

=============  ============  ===========  =======  ===========  ==================================
Device         Model         W / L (um)   Fingers  Before       Function
=============  ============  ===========  =======  ===========  ==================================
MB1            sg13_lv_pmos  2.4 / 0.30   2        2.4 / 0.30   bias diode
RB             rppd          0.5 / 48     4        0.5 / 56     bias resistor, VB to VSS
MP1, MP2       sg13_lv_pmos  2.4 / 0.30   2        4.8 / 0.30   current sources Id
MT             sg13_lv_pmos  28.8 / 0.30  24       16.8 / 0.30  tail source Is
MI1, MI2       sg13_lv_pmos  6.0 / 0.13   6        6.0 / 0.13   input pair
MN1, MN2       sg13_lv_nmos  4.8 / 0.13   6        3.2 / 0.13   evaluation pair
MC1, MC2       sg13_lv_nmos  0.9 / 0.13   3        0.6 / 0.13   pre-discharge
MC3            sg13_lv_nmos  0.8 / 0.13   1        1.2 / 0.13   equaliser
MPS1, MPS2     sg13_lv_pmos  8.8 / 0.30   8        6.6 / 0.30   latch loads
MS, MR         sg13_lv_nmos  4.8 / 0.13   4        2.4 / 0.13   latch inputs
MK1, MK2       sg13_lv_nmos  4.8 / 0.13   8        1.2 / 0.13   kickback cancellation
MN3, MN4       sg13_lv_nmos  0.9 / 0.13   3        0.6 / 0.13   latch hold pair
MNC            sg13_lv_nmos  0.6 / 0.13   1        0.4 / 0.13   latch clock switch
MQP, MQBP      sg13_lv_pmos  1.2 / 0.13   1        1.2 / 0.13   output inverters
MQN, MQBN      sg13_lv_nmos  1.5 / 0.13   1        1.0 / 0.13   output inverters
=============  ============  ===========  =======  ===========  ==================================

All current sources share VB and L = 0.30 um, so their currents scale with
width. MC3 is drawn as one finger, because a device of two fingers between
OUT and OUTB gives the two nets unequal junctions in the schematic, and so a
systematic offset with mismatch off. MNC is 0.6 um wide so that the
latch holds its state with CLK stopped high at ss (section 7.4).

1.3 Bias point
--------------

The bias point with CLK high, D = DB at a common mode of 0.20 V and Q held
low, is given in the following table. The currents are read from the devices
of the schematic at the operating point (bench predischarge, case c20_0).

=========  ======  ======  ======  =======  ======  ================  ===============
Corner     VB (V)  IB      Id      Is       IL      Supply, CLK high  Supply, CLK low
=========  ======  ======  ======  =======  ======  ================  ===============
tt         0.563   23 uA   24 uA   254 uA   88 uA   413 uA            390 uA
ss         0.467   17 uA   18 uA   177 uA   63 uA   293 uA            259 uA
ss_cold    0.429   16 uA   17 uA   159 uA   61 uA   269 uA            237 uA
=========  ======  ======  ======  =======  ======  ================  ===============

IL is the current of the latch load on the low latch node, and the other
load carries almost none. The supply columns are the static current of the
whole cell with the clock stopped high and stopped low with a decision held
(benches predischarge and decisions). Against the sizing before this round,
Id is halved and Is nearly doubled, so more of the current is steered by the
input pair.


2 Corners and thresholds
========================

The study runs at three corners: tt (1.20 V, 25 C), ss (1.08 V, 125 C,
resistors and capacitors wcs) and ss_cold (1.08 V, -40 C, wcs). Thresholds
are taken by a constant-current criterion, abs(Id) = 100 nA times W / L at
abs(Vds) = 50 mV, for one finger of each size that the cell uses (bench vth,
``python3 -m deskew_ring.threshold``). The thresholds that the conditions use
are given in the following table.

=================================  =======  =======  =======
Device, one finger                 tt (V)   ss (V)   ss_cold
=================================  =======  =======  =======
nMOS 0.8 / 0.13 (MN1, MN2)         0.4557   0.4511   0.5538
nMOS 1.2 / 0.13 (MS, MR)           0.4510   0.4444   0.5474
nMOS 0.3 / 0.13 (MN3, MN4)         0.4591   0.4629   0.5667
nMOS 0.6 / 0.13 (MNC)              0.4584   0.4556   0.5583
pMOS 1.2 / 0.30 (MP1, MP2, MT)     0.3987   0.3776   0.4826
=================================  =======  =======  =======

Note that the 0.30 um pMOS has a threshold 50 to 80 mV below that of a
0.13 um one, and that the conditions use the threshold of the device
concerned.


3 Sizing conditions
===================

Each condition is an inequality judged by ``python3 -m deskew_ring.sizing``
at tt, ss and ss_cold. The transient bench decisions runs nine decisions at
2 GHz (pattern 1, 0, 1, 1, 0, 0, 1, 0, 1) with D - DB = 25 mV and 5 fF on Q
and QB, at common modes of 0.10, 0.15, 0.20, 0.25 and 0.30 V. The window of
a decision runs from the falling CLK edge until the latch trips, that is
until the falling latch node crosses VDD / 2. Where a margin is taken over
several runs, the least is given.

3.1 Pre-discharged outputs below Vthn
-------------------------------------

The outputs must sit below Vthn of MS and MR at the end of pre-discharge, so
that neither latch input conducts, and close enough to Vthn of MN1 and MN2
that regeneration starts early. The level is read at the falling edge of
every decision at 2 GHz. The DC level of the same input and the difference
(settling) are given beside it.

=========  ======  ===========  ==========  ========  =========
Corner     Vthn    Level (V)    Margin (V)  DC level  Settling
=========  ======  ===========  ==========  ========  =========
tt         0.4510  0.1618       0.2891      0.1585    0.0033
ss         0.4444  0.2586       0.1858      0.2205    0.0382
ss_cold    0.5474  0.1796       0.3678      0.1533    0.0263
=========  ======  ===========  ==========  ========  =========

The condition holds at every corner. The depth below Vthn is set by the
current that MC1 and MC2 sink (section 7.3) and enters the offset budget of
section 5 through the integration gain.

3.2 MP1 and MP2 saturated
-------------------------

The seed paper keeps MP1 and MP2 saturated while Vout < VB + abs(Vthp). The
margin VB + abs(Vthp) - V(OUT or OUTB) is taken over the window of every
decision. The saturation margin that the model itself gives, Vsd - Vdsat, is
listed beside it and compared at tt, where they lie 1.4 mV apart.

=========  ==========  ==========  ==========  ===========
Corner     abs(Vthp)   Margin (V)  Worst vcm   Vsd - Vdsat
=========  ==========  ==========  ==========  ===========
tt         0.3987      0.1754      0.25        0.1740
ss         0.3776      0.0898      0.20        0.0666
ss_cold    0.4826      0.1070      0.15        0.0915
=========  ==========  ==========  ==========  ===========

The condition holds at every corner.

3.3 Latch trip and the 2 Vthn condition
---------------------------------------

Both SA outputs rise together before MN1 and MN2 regenerate. The latch must
trip only above that common-mode peak, or it sees set and reset together.
The trip level is the OUT level at which QN crosses VDD / 2 with CLK low
and OUTB at the pre-discharge level, from a DC sweep of the latch cut from
the schematic (bench latch_trip). The peak is the largest min(V(OUT),
V(OUTB)) of any decision window.

=========  ==============  ========  ==========
Corner     Trip, CLK low   Peak      Margin (V)
=========  ==============  ========  ==========
tt         0.5931          0.5564    0.0367
ss         0.5740          0.5396    0.0344
ss_cold    0.6535          0.5854    0.0681
=========  ==============  ========  ==========

The seed paper selects MN3, MN4 and MNC so that they switch off only when the
latch inputs reach 2 Vthn. That level is measured with CLK high, as the OUT
level at which the current of the holding device MN4 falls to half its
holding value, and is compared with Vthn(MN4) + Vthn(MNC) in the following
table.

=========  ==========  =======  ==========
Corner     Level (V)   2 Vthn   Margin (V)
=========  ==========  =======  ==========
tt         0.5595      0.9175   -0.3580
ss         0.4805      0.9185   -0.4381
ss_cold    0.6085      1.1250   -0.5166
=========  ==========  =======  ==========

At 1.2 V the winner settles near TAIL, 0.85 V to 0.95 V, so a release at
2 Vthn would come late in the window or never, and at ss_cold 2 Vthn lies
above the 1.08 V supply. What the condition protects is that the latch does
not release its held state before its inputs carry the decision. The study
measures that property directly in every decision window: the release is the
time at which the held-low latch node has risen 100 mV above its level at
the falling edge, and the decision is carried when OUT - OUTB has reached
100 mV toward the decision. The worst window at each corner is given in the
following table, with the highest level that the released node reaches
before the decision is carried, against the switching level of its output
inverter.

=========  ===========  ===========  ==========  ============  ===========  =================
Corner     Release      Carried      Margin      Highest (V)   Switching    Headroom, repeats
=========  ===========  ===========  ==========  ============  ===========  =================
tt         17.6 ps      74.6 ps      56.9 ps     0.5808        0.5665       +0.0388 V
ss         25.0 ps      98.9 ps      73.9 ps     0.5875        0.5088       -0.0175 V
ss_cold    26.2 ps      124.0 ps     97.9 ps     0.7031        0.5228       -0.1286 V
=========  ===========  ===========  ==========  ============  ===========  =================

In every window the latch releases 57 to 98 ps before its inputs carry the
decision, so the property that the 2 Vthn condition protects does not hold
in this cell, by design of the clocked CSL NOR latch (MNC turns off at the
edge). The consequence is bounded by the trip margin above and by the
glitch of section 4. On a repeated decision the released node stays 39 mV
below the inverter's switching level at tt, and rises 18 mV above it at ss
and 129 mV at ss_cold, which is what the glitch figure of those corners
shows. The condition stays open in signoff/pending.

3.4 MT saturated
----------------

MT must stay saturated at the top of the common-mode range, or Is falls. The
margin VB + abs(Vthp) - V(TAIL) is taken from the falling edge until the
latch trips. The margin at 0.30 V, the least over the whole cycle and the
highest common mode at which the judged margin stays positive are given in
the following table.

=========  ================  ===========  =============  ===============
Corner     Margin, 0.30 V    Whole cycle  Vsd - Vdsat    Holds up to vcm
=========  ================  ===========  =============  ===============
tt         -0.0432           -0.0834      -0.0444        0.20 V
ss         -0.1130           -0.1282      -0.1358        0.10 V
ss_cold    -0.0858           -0.0963      -0.1011        0.15 V
=========  ================  ===========  =============  ===============

The condition holds only up to 0.20 V at tt, 0.10 V at ss and 0.15 V at
ss_cold. With the larger Is of this sizing (254 uA at tt, against 134 uA
before) the margin at 0.30 V is 77 mV lower at tt and 64 mV lower at ss than
that of the sizing before it, which held to 0.30 V at tt and 0.20 V at ss. The condition stays open in
signoff/pending. Every decision is still right at 0.10 V and 0.30 V, at tt
and ss, on the schematic and on the wiring schematic (section 7.4), because
MT then works in the linear region with a smaller Is.

3.5 On-resistance of MC1, MC2 and MC3
-------------------------------------

The on-resistance of the pre-discharge switches at the pre-discharge level is
given in the following table (bench on_resistance, each device alone, Vgs =
VDD). It is compared at every corner with V / Id of the same device inside
the cell.

=========  ==========  ==========  ==========
Corner     MC1, MC2    MC3         Level (V)
=========  ==========  ==========  ==========
tt         0.98 kohm   1.18 kohm   0.149
ss         1.83 kohm   2.30 kohm   0.194
ss_cold    1.39 kohm   1.70 kohm   0.133
=========  ==========  ==========  ==========


4 Operation at the rated clock
==============================

The operating faults of the first cut are checked in the same runs, with the
results in the following table. The loser level is read at the end of the
sensing window and must lie 100 mV below Vthn of MS and MR. The winner must
stay below TAIL until the latch trips.

=========  =======  ==============  =============  =========  ===========
Corner     Loser    Winner - TAIL   Winner - TAIL  Glitch     Decisions
           (V)      until the trip  window end     on repeat  right
=========  =======  ==============  =============  =========  ===========
tt         0.0882   -0.0967         0.0101         52.4 mV    45 of 45
ss         0.1072   -0.0884         -0.0088        88.5 mV    45 of 45
ss_cold    0.1512   -0.0759         -0.0208        164.5 mV   45 of 45
=========  =======  ==============  =============  =========  ===========

The glitch is the largest excursion of Q or QB from its held level while the
data repeats. Clock-to-Q and skew are given in the following table (CLK
through VDD / 2 to Q through VDD / 2, mean of the 15 rising and 15 falling
flips at each corner).

=========  ===========  ============  ==========  ==========
Corner     Q rising     Q falling     Mean        Skew
=========  ===========  ============  ==========  ==========
tt         166.7 ps     157.8 ps      162.3 ps    8.9 ps
ss         221.6 ps     196.6 ps      209.1 ps    25.0 ps
ss_cold    250.8 ps     205.4 ps      228.1 ps    45.4 ps
=========  ===========  ============  ==========  ==========

These runs use a 25 mV input and nine decisions per run. The specification
benches of section 7 use the stated 50 mVpp.


5 Offset budget
===============

The offset budget refers the threshold, current-factor and length mismatch
of each matched pair to the input (``python3 -m deskew_ring.budget``). The
kit's mismatch library (section mos_tt_mismatch) draws delvto with sigma =
A / sqrt(W L), with A = 3.9 mV um for sg13_lv_nmos and 2.2 mV um for
sg13_lv_pmos, together with a current factor (0.50 % um and 0.33 % um), a
width (4 nm) and a length (2 nm) error. MN1 and MN2 are divided by the
integration gain G = gm_in (Vthn - Vpre) / I, where I is the current into
one SA output at the start of evaluation. G is 1.95 at tt (Vpre 0.149 V,
gm_in 0.925 mS, I 146 uA) and 1.66 at ss (Vpre 0.194 V, gm_in 0.662 mS,
I 102 uA).

5.1 Budget
----------

Each pair's referral is measured with the search bench on a copy of the
schematic with one device shifted, and the hand formula is printed beside
it. The budget with the measured referrals is given in the following table
as the sigma of the input-referred offset of each pair, in mV.

=========  ==========  ===========  ===========  ==========
Pair       tt, Vth     tt, total    ss, Vth      ss, total
=========  ==========  ===========  ===========  ==========
MI1/MI2    3.56        5.65         3.54         4.36
MP1/MP2    0.67        0.70         0.67         0.70
MN1/MN2    2.87        3.08         2.86         3.10
MC1/MC2    0.72        0.92         1.73         1.99
Total      4.68        6.54         4.91         5.76
=========  ==========  ===========  ===========  ==========

The total columns add the current-factor and length terms to the threshold
term. The largest single term is the length error of the input pair, 4.33 mV
at tt, because 2 nm is 1.5 % of its 0.13 um length. The hand referrals give
6.05 mV at tt and 6.81 mV at ss.

5.2 Three rows
--------------

Three rows of the specification bound the sigma together. The yield row
(99 % of samples resolve 50 mVpp) needs 2.576 sigma below 25 mV less the
systematic offset and half the hysteresis. The mean row (the mean of 50
samples within plus and minus 2 mV) needs the systematic offset plus 1.96
sigma / sqrt(50) below 2 mV. The nominal row holds the systematic offset
within 2 mV. With the sizing targets, 0.5 mV of systematic offset and 2 mV
of hysteresis, the rows allow the sigmas given in the following table.

===================  ===============  ==============  ==============
Row                  Allowed sigma    tt, 6.54 mV     ss, 5.76 mV
===================  ===============  ==============  ==============
csl_yield            9.12 mV          +28 %           +37 %
csl_offset_mean      5.41 mV          -21 %, binds    -6 %, binds
csl_offset_nominal   any              met             met
===================  ===============  ==============  ==============

The mean row binds at both corners, and the budget sigma exceeds what it
allows at the targets by 21 % at tt and 6 % at ss. The schematic has no
systematic offset with mismatch off (0.000 mV at tt and ss) and 0.60 mV and
2.75 mV of hysteresis, so at the measured systematic offset the mean row
allows 7.22 mV, and a fresh draw of 50 samples passes it with a probability
of 0.957 at tt and 0.973 at ss at the sample sigmas of section 5.3. The
target of 0.5 mV is kept, because the redrawn layout will add a systematic
offset of its own, and the budget's miss stays open in signoff/pending. A
longer input pair would shrink its length term.

These rows use the hysteresis of the bare schematic. On the wiring
schematic at ss the hysteresis is 18.6 mV (section 7.4), and the yield row
then allows (25 - 0.26 - 9.3) / 2.576 = 6.0 mV, below the sample sigma of
6.38 mV, so there the yield row binds and fails. The review of the sizing
(design review, RV-5) found one sample of 40 wrong at ss on the wiring
schematic.

5.3 Monte Carlo
---------------

Fifty samples of the search bench were run on the schematic with the kit's
mismatch sections (seeds 1 to 50) at tt and at ss. The results are given in
the following table.

===========================  ==========  ==========
Figure                       tt          ss
===========================  ==========  ==========
Budget sigma                 6.54 mV     5.76 mV
Sample sigma                 6.99 mV     6.38 mV
Sample mean                  0.29 mV     0.06 mV
Hysteresis, mean             0.90 mV     2.85 mV
Offset, mismatch off         0.00 mV     0.00 mV
Hysteresis, mismatch off     0.60 mV     2.75 mV
99 % sensitivity, samples    36.9 mVpp   35.7 mVpp
===========================  ==========  ==========

The sample sigma lies 7 % above the budget at tt and 11 % at ss, within
about one standard error of a 50-sample sigma. The 99 % sensitivity is twice
2.576 sample sigmas with half the mean hysteresis added.

5.4 MP1 one finger wider
------------------------

Drawn one finger wider than MP2, MP1 carries Id / 2 more current into OUT,
which OUT then wins at a lower input. By hand the shift is -(Id / fingers) /
gm_in, and the extra drain capacitance of the finger slows OUT by the
measured capacitance referral. The hand figures and one simulation without
mismatch are given in the following table.

=========  ==============  ===============  ==========  ============
Corner     Current term    Drain term       Hand sum    Simulated
=========  ==============  ===============  ==========  ============
tt         -12.12 mV       +3.26 mV         -8.86 mV    -8.63 mV
ss         -12.47 mV       +2.65 mV         -9.82 mV    -10.08 mV
=========  ==============  ===============  ==========  ============

The shift is four to five times the 2 mV limit of the offset mean row.


6 Rated corners
===============

The signed-off corners are tt and ss. On the bare schematic at both, the
pre-discharge, MP1 and MP2 saturation and latch trip conditions hold, and so
do the loser, winner and decision checks. MT saturation holds up to a common
mode of 0.20 V at tt and 0.10 V at ss, and the seed paper's 2 Vthn condition
and the property it protects hold at neither. At ss_cold the repeat glitch
is 164.5 mV, above the 120 mV of the glitch row, and no specification row
runs there, so the cell is not rated at ss_cold.


7 Sizing with the wiring
========================

The sizing before this round met its conditions on the bare schematic, but
on Magic's netlist of the drawn cell it missed every decision pattern at
2 GHz at ss, took 290 ps from clock to Q at tt and showed 22 mV of
hysteresis at tt and 94 mV at ss. The schematic alone needed 232 ps at ss.
This round sizes the cell on a schematic that carries the wiring, against
the targets of the specification less 20 % of margin.

7.1 Wiring schematic
--------------------

cells/dr_csl_saff/wiring.csv holds every wiring capacitor of Magic's netlist
of the layout of commit e869912, pair by pair, written by
``python3 -m deskew_ring.parasitics table``. The 30 capacitors on the inner
and body nodes of the segmented bias resistor (7.85 fF) are left out,
because those nodes carry DC only. ``make wired`` writes
build/wired/dr_csl_saff.spice, a copy of the schematic with one capacitor per
pair of nets, every coupling kept between its two nets. The schematic that
LVS reads stays without them. The scales of cells/dr_csl_saff/wiring_scale.toml
are given in the following table. A capacitor takes the smaller scale of its
two nets.

========  ======  ================  ===============  ==========================================
Net       Scale   Extracted (fF)    Schematic (fF)   Reason
========  ======  ================  ===============  ==========================================
CLK       0.35    6.15              2.15             the clock budget's wiring part (section 7.3)
OUT       0.66    14.96             9.52             the 10 fF of row csl_wiring_out
OUTB      0.65    15.39             9.78             the 10 fF of row csl_wiring_outb
others    1.00                                       as extracted
========  ======  ================  ===============  ==========================================

The wiring schematic carries 80.8 fF in all, with 6.45 fF on QN, 6.75 fF on
QBN and 14.5 fF on TAIL. The new nets K1 and K2 carry none. OUT and OUTB are
held at their wiring rows because the redraw of the next floorplan must meet
those rows anyway, and CLK at the budget's part because the clock row cannot
be met with more.

7.2 Targets
-----------

The targets on the wiring schematic are the specification's limits less
20 %, judged at tt and ss by ``python3 -m deskew_ring.margins`` from
cells/dr_csl_saff/margins.toml: every decision of csl_resolve right at 2 GHz
at 50 mVpp and at plus and minus 4 mV on each input (16 mVpp, the input that
the 99th-percentile sample sees), clock-to-Q at most 160 ps, skew at most
24 ps, glitch at most 96 mV, clock charge at most 6 fF, hysteresis at most
2 mV and the offset with mismatch off within plus and minus 0.5 mV.

7.3 Clock charge by part
------------------------

The clock row is 6 fF. ``python3 -m deskew_ring.clock`` splits the charge
that csl_dynamic draws through CLK into the wiring on CLK, the gate charge
of MC1, MC2, MC3 and MNC with their drains and sources held at the levels
they see, and the Miller charge that is left. The parts on the wiring
schematic are given in the following table against the budget of
cells/dr_csl_saff/clock_budget.toml, in fF of charge per volt.

=============  ========  ==========  ==========  ==============
Part           Budget    tt          ss          Bare schematic
=============  ========  ==========  ==========  ==============
CLK wiring     2.2       2.15        2.15        0
MC1, MC2       --        2.44        2.22        2.44
MC3            --        1.20        1.07        1.20
MNC            --        0.99        0.90        1.01
Gates          2.4       4.62        4.19        4.64
Miller         1.0       1.05        0.83        0.79
Total          6.0       7.82        7.17        5.44
=============  ========  ==========  ==========  ==============

The clocked gates alone exceed their part by 2.2 fF at tt. MC1 and MC2 are
sized from the current that they must sink at the pre-discharge level, Id +
Is / 2, which is 151 uA at tt and 106 uA at ss. At a pre-discharge level of
0.30 V, 150 mV below Vthn, three fingers of 0.3 um are the fewest that sink
it at ss (two sink 87 uA), and two suffice at tt. A copy of the schematic
with MC1 and MC2 at two fingers still draws 6.50 fF at tt and 6.12 fF at ss
on the wiring schematic, and at ss it misses decisions and flips and shows
92 mV of hysteresis, because OUT and OUTB no longer reset while CLK is high.

7.4 The sizing against its targets
----------------------------------

The sizing of section 1.2 was found by trial on the wiring schematic, by
changing device groups and the bias resistor and judging each trial by the
targets of section 7.2. The targets are given in the following table on the
wiring schematic, beside the bare schematic and the sizing before this round
on the same wiring schematic.

========================  ========  ===========  ===========  ===========  ===========  ===========  ===========
Target                    Limit     Wired, tt    Wired, ss    Bare, tt     Bare, ss     Before, tt   Before, ss
========================  ========  ===========  ===========  ===========  ===========  ===========  ===========
decisions, 50 mVpp        all       right        right        right        right        right        wrong
decisions, 16 mVpp        all       right        wrong        right        right        wrong        wrong
clock-to-Q                160 ps    226.9        287.7        161.7        208.2        264.7        337.5
skew                      24 ps     13.2         6.7          6.3          17.8         10.1         43.7
glitch                    96 mV     35.3         48.6         45.0         44.1         52.9         350.1
clock charge              6 fF      7.82         7.17         5.44         4.86         7.29         6.59
hysteresis                2 mV      3.46         18.6         0.62         2.45         8.46         28.7
offset, mismatch off      0.5 mV    -0.05        0.26         0.00         0.00         0.01         0.81
power, not judged         uW        588          386          558          364          426          283
========================  ========  ===========  ===========  ===========  ===========  ===========  ===========

No sizing that was tried meets every target together. Against the sizing
before it, this one makes every 50 mVpp decision right at ss on the wiring
schematic, takes 38 ps from clock-to-Q at tt and 50 ps at ss, brings the ss
glitch from 350 mV to 49 mV and the skew at ss from 44 ps to 7 ps, and
lowers the hysteresis, for 38 % more power at tt and 36 % at ss.

Clock-to-Q at ss binds. On the wiring schematic at ss, OUT and OUTB first
rise together, and most of the time to Q goes to their slow separation,
with the latch and the output inverter after it (the decision is carried
141 ps after the edge, section 7.5). The hysteresis at ss and the
wrong 16 mVpp decisions there follow from it: the setting decision of the
offset search is still settling when the decision under test starts. At ss
on the wiring schematic, the hysteresis is 3.78 mV at 1.5 GHz and 1.28 mV at
1 GHz, and every 16 mVpp decision is right at both. More speed needs more
current into OUT and OUTB, and MC1 and MC2 must then sink more at the same
pre-discharge level, which the clock row does not allow (section 7.3). The
clock row therefore binds against the rate at ss, and both stay open in
signoff/pending with the figures of this table.

The latch must also hold its state while CLK is stopped high. A copy of this
sizing with MNC at 0.4 um lost both states within 1 ns of CLK high at ss and
ss_cold (bench csl_stop through ``deskew_ring.spice``), because MNC could not
sink both latch loads and the two latch nodes settled together at 1.01 V.
MNC is drawn at 0.6 um, and the rows csl_stop_low and csl_stop_high hold the
cell to it after extraction.

At the ends of the common-mode range, 0.10 V and 0.30 V, every 50 mVpp
decision is right at tt and ss on the wiring schematic.

7.5 Latch release with the wiring
---------------------------------

The release of section 3.3 on the wiring schematic is given in the following
table. At ss_cold only the runs at 0.10 V to 0.20 V complete, because at
0.25 V and 0.30 V the latch does not trip within the window.

=========  ===========  ===========  ==========  =================
Corner     Release      Carried      Margin      Headroom, repeats
=========  ===========  ===========  ==========  =================
tt         25.6 ps      103.8 ps     78.1 ps     +0.0618 V
ss         36.0 ps      141.1 ps     105.1 ps    -0.0816 V
ss_cold    35.8 ps      143.4 ps     107.6 ps    -0.1221 V
=========  ===========  ===========  ==========  =================

7.6 Kickback devices and their junctions
----------------------------------------

Magic merges the two diffusion terminals of a device whose drain and source
are one net, and the netlist that ``signoff extract`` writes then gives one
finger the area and perimeter of the whole node (7.97 um2 and 80 um on QN of
the cell before this round, where 0.11 um2 is drawn). MK1 and MK2 now have
their drains on QN and QBN and their sources on the private nodes K1 and K2.
They keep their function, because each finger still couples its gate to the
latch node through its channel. On Magic's netlist of the regenerated cell
no MOS off the rails has its drain and source on one net, and every finger
of MK1 and MK2 has a source junction of 0.114 um2 or 0.204 um2 and a drain
junction of the same sizes, as drawn (``python3 -m deskew_ring.junctions``).
The floating middle nodes cancel less than a shorted device of the same
width, so MK1 and MK2 are 4.8 um wide. The cancellation depends on the
corner: the review of the sizing (design review, RV-7) found that the drawn
devices remove 72 % of the kickback hysteresis at tt and 19 % at ss, so a
coupling element that does not hang on a floating node is to be tuned at tt
and ss together with the redraw.

7.7 Power
---------

Power at 2 GHz and energy per decision at 5 fF on each output are given in
the following table, beside the kit's flip-flop sg13g2_dfrbp_1 from the
performance datasheet (section 3.2), which draws no static current.

=================================  ===========  ===========  ===========  ===========
Cell, netlist                      tt, power    tt, energy   ss, power    ss, energy
=================================  ===========  ===========  ===========  ===========
dr_csl_saff, wiring schematic      588 uW       294 fJ       386 uW       193 fJ
dr_csl_saff, bare schematic        558 uW       279 fJ       364 uW       182 fJ
before this round, wiring          426 uW       213 fJ       283 uW       142 fJ
sg13g2_dfrbp_1, extracted          110.5 uW     55 fJ        87.3 uW      44 fJ
=================================  ===========  ===========  ===========  ===========

The CSL-SAFF draws its bias whether it switches or not, so its energy per
decision falls in proportion to the clock rate while the kit flip-flop's
stays about constant. The stretch row csl_power (300 uW) is not met.

7.8 Magic's netlist of the regenerated cell
-------------------------------------------

The generator draws the new sizes on the floorplan of the layout datasheet,
which is not redrawn for them yet. The cell is 23.325 um by 36.655 um
(855.0 um2), and Magic's netlist carries 120.3 fF of wiring, with 18.4 fF on
OUT, 11.4 fF on QN and 7.66 fF on CLK, against the 80.8 fF of the wiring
schematic. The targets on that netlist are given in the following table.

========================  ========  ===========  ===========
Target                    Limit     Magic, tt    Magic, ss
========================  ========  ===========  ===========
decisions, 50 mVpp        all       right        wrong
decisions, 16 mVpp        all       right        wrong
clock-to-Q                160 ps    236.8        missed flips
skew                      24 ps     43.9         --
glitch                    96 mV     86.8         --
clock charge              6 fF      13.07        12.36
hysteresis                2 mV      3.50         42.4
offset, mismatch off      0.5 mV    3.04         2.16
power, not judged         uW        584          373
========================  ========  ===========  ===========

At tt every decision is right, and at ss Q misses flips. The offset with
mismatch off comes from the unequal wiring of the old floorplan at the new
sizes, mostly CLK's 0.153 fF more to one output and OUT against OUTB's
0.309 fF (performance datasheet, section 4).

The floorplan redrawn for these sizes (layout datasheet) is 24.000 um by
30.230 um (725.5 um2) at commit f6d7ff9, and Magic's netlist carries 96.1
fF of wiring, with 14.9 fF on OUT, 11.4 fF on QN and 3.97 fF on CLK. The
targets on that netlist are given in the following table.

========================  ========  ===========  ===========
Target                    Limit     Magic, tt    Magic, ss
========================  ========  ===========  ===========
decisions, 50 mVpp        all       right        wrong
decisions, 16 mVpp        all       right        wrong
clock-to-Q                160 ps    249.3        283.4
skew                      24 ps     14.3         215.0
glitch                    96 mV     50.2         351.0
clock charge              6 fF      9.24         8.54
hysteresis                2 mV      3.37         34.97
offset, mismatch off      0.5 mV    1.06         0.60
power, not judged         uW        583          381
========================  ========  ===========  ===========

The redraw brings the offset within the nominal row's 2 mV and gives every
flip at ss, but clock-to-Q at tt is 12.5 ps longer than on the old
floorplan, and at ss a high Q rises too late for the read at the next
falling edge, so the decisions there count as wrong. signoff/pending gives
every open row.


8 Runs
======

Every figure above comes from one of the runs in the following table, on the
schematic of commit 4c7be01, all on 2026-12-20.

=====================================================================================================  ==========================
Run                                                                                                    Figures
=====================================================================================================  ==========================
``python3 -m deskew_ring.sizing --open latch_paper,tail``                                              sections 1.3, 2, 3 and 4
``python3 -m deskew_ring.sizing --open latch_paper,tail --schematic build/wired/dr_csl_saff.spice``    section 7.5
``python3 -m deskew_ring.budget``                                                                      section 5, tt samples
``python3 -m deskew_ring.budget --corners ss --sample-corner ss``                                      section 5, ss samples
``python3 -m deskew_ring.clock --netlist build/wired/dr_csl_saff.spice``                               section 7.3
``python3 -m deskew_ring.clock --netlist build/wired/dr_csl_saff.spice --level 0.30``                  section 7.3, sink width
``python3 -m deskew_ring.clock --netlist cells/dr_csl_saff/dr_csl_saff.spice``                         section 7.3, bare schematic
``python3 -m deskew_ring.margins --netlist build/wired/dr_csl_saff.spice``                             sections 7.4 and 7.7
``python3 -m deskew_ring.margins --netlist cells/dr_csl_saff/dr_csl_saff.spice``                       sections 7.4 and 7.7
``python3 -m deskew_ring.margins --netlist build/wired/dr_csl_saff.spice --corners ss --rating ...``   section 7.4, fclk 1.5e9, 1e9
``python3 -m deskew_ring.margins --netlist build/wired/dr_csl_saff.spice --rating vcm=...``            section 7.4, vcm 0.1, 0.3
``python3 -m deskew_ring.junctions``                                                                   section 7.6
``python3 -m deskew_ring.margins --netlist build/extracted/dr_csl_saff.spice``                         section 7.8, layouts of a2097a9, f6d7ff9
=====================================================================================================  ==========================

The sizing before this round is that of commit e869912. Its wiring schematic
was written by ``python3 -m deskew_ring.parasitics schematic --schematic``
with that commit's schematic, and judged by the same margins run. The trial
copies of section 7.3 (MC1 and MC2 at 0.6 um) and section 7.4 (MNC at
0.4 um) were written from the schematic of commit 4c7be01 with that one
change. ``make study`` runs the threshold, sizing, budget, referral and
kit flip-flop runs.
