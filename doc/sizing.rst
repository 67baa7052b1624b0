.. ======================================================================
.. sizing.rst    dr_csl_saff sizing study
.. ======================================================================

=========================
dr_csl_saff sizing study
=========================

The seed paper on current-steering sense amplifiers sizes its CSL-SAFF by
three conditions (sections 5.1 and 5.2). This study re-derives them from the
SG13G2 models for sg13_lv devices at 1.2 V, adds a fourth for the tail
source, and gives the sizes that the generator now draws. Every figure below
is from ngspice on the schematic, cells/dr_csl_saff/dr_csl_saff.spice, with
the kit's models. The netlist that ``signoff extract`` writes is not studied
here. The study's runs were made on the first floorplan, which the
net-driven floorplan of the layout datasheet has since replaced.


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
decision. On the first re-sized schematic this gave 12.6 mV of hysteresis at
tt (13.2 mV at ss). MK1 and MK2 are nMOS capacitors, drain and source
shorted, that give the other SA output the same coupling from the same latch
node. With them the hysteresis is 0.11 mV at tt and 1.50 mV at ss (section
5.3).

1.2 Devices
-----------

The devices are sized as given in the following table. Widths are totals,
drawn as equal fingers, and every matched pair has an even finger count.

=============  ============  ===========  =======  ==================================
Device         Model         W / L (um)   Fingers  Function
=============  ============  ===========  =======  ==================================
MB1            sg13_lv_pmos  2.4 / 0.30   2        bias diode
RB             rppd          0.5 / 56     8        bias resistor, VB to VSS
MP1, MP2       sg13_lv_pmos  4.8 / 0.30   4        current sources Id
MT             sg13_lv_pmos  16.8 / 0.30  14       tail source Is
MI1, MI2       sg13_lv_pmos  6.0 / 0.13   6        input pair
MN1, MN2       sg13_lv_nmos  3.2 / 0.13   4        evaluation pair
MC1, MC2       sg13_lv_nmos  0.6 / 0.13   2        pre-discharge
MC3            sg13_lv_nmos  1.2 / 0.13   1        equaliser
MPS1, MPS2     sg13_lv_pmos  6.6 / 0.30   6        latch loads
MS, MR         sg13_lv_nmos  2.4 / 0.13   2        latch inputs
MK1, MK2       sg13_lv_nmos  1.2 / 0.13   2        kickback cancellation
MN3, MN4       sg13_lv_nmos  0.6 / 0.13   2        latch hold pair
MNC            sg13_lv_nmos  0.4 / 0.13   1        latch clock switch
MQP, MQBP      sg13_lv_pmos  1.2 / 0.13   1        output inverters
MQN, MQBN      sg13_lv_nmos  1.0 / 0.13   1        output inverters
=============  ============  ===========  =======  ==================================

All current sources share VB and L = 0.30 um, so their currents scale with
width. The overdrive of MP1, MP2 and MT is VDD - VB - abs(Vthp), 0.22 V at tt
and 0.22 V at ss. The first cut had 4.0 / 0.50 um sources and 4.0 / 0.13 um
inputs.

1.3 Bias point
--------------

The bias point with CLK high, D = DB at a common mode of 0.20 V and Q held
low, is given in the following table. The currents are read from the devices
of the schematic at the operating point (bench predischarge, case c20_0).

=========  ======  ======  ======  =======  ======  ================  ===============
Corner     VB (V)  IB      Id      Is       IL      Supply, CLK high  Supply, CLK low
=========  ======  ======  ======  =======  ======  ================  ===============
tt         0.579   20 uA   43 uA   134 uA   58 uA   298 uA            287 uA
ss         0.483   15 uA   31 uA   97 uA    42 uA   217 uA            201 uA
ss_cold    0.442   14 uA   30 uA   86 uA    40 uA   200 uA            184 uA
=========  ======  ======  ======  =======  ======  ================  ===============

IL is the current of the latch load on the low latch node, and the other
load carries almost none. The sum of the source currents equals the supply
current within 0.02 uA at tt. The supply columns are the static current of
the whole cell with the clock stopped high and stopped low with a decision
held (benches predischarge and decisions). At 1.2 V the static power
is 358 uW at tt, which exceeds the 300 uW of the stretch row csl_power.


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
nMOS 0.4 / 0.13 (MNC)              0.4604   0.4610   0.5640
pMOS 1.2 / 0.30 (MP1, MP2, MT)     0.3987   0.3776   0.4826
nMOS 1.0 / 0.13 (plan reference)   0.4532   0.4475   0.5503
pMOS 1.0 / 0.13 (plan reference)   0.4507   0.4475   0.5678
=================================  =======  =======  =======

The 1.0 / 0.13 um figures agree with the plan's threshold table within
0.5 mV. Linear extrapolation at maximum gm gives 0.548 V for the 1.0 /
0.13 um nMOS at tt, 94 mV above the constant-current value, because the two
are different definitions. Note that the 0.30 um pMOS has a threshold 50 to
80 mV below the 0.13 um one, and that the conditions use the threshold of
the device concerned.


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
(settling) are given beside it, because at ss the outputs have not settled
by the end of the 250 ps high phase.

=========  ======  ===========  ==========  ========  =========
Corner     Vthn    Level (V)    Margin (V)  DC level  Settling
=========  ======  ===========  ==========  ========  =========
tt         0.4510  0.1835       0.2674      0.1731    0.0104
ss         0.4444  0.3391       0.1054      0.2570    0.0820
ss_cold    0.5474  0.2401       0.3073      0.1759    0.0641
=========  ======  ===========  ==========  ========  =========

The condition holds at every corner. The depth below Vthn (0.11 V at ss to
0.31 V at ss_cold) is set by the offset budget of section 5, whose
integration gain grows with depth.

3.2 MP1 and MP2 saturated
-------------------------

The seed paper keeps MP1 and MP2 saturated while Vout < VB + abs(Vthp). The
margin VB + abs(Vthp) - V(OUT or OUTB) is taken over the window of every
decision. The saturation margin that the model itself gives, Vsd - Vdsat, is
listed beside it. The two are compared at tt, where they lie 9.0 mV apart.

=========  ==========  ==========  ==========  ===========
Corner     abs(Vthp)   Margin (V)  Worst vcm   Vsd - Vdsat
=========  ==========  ==========  ==========  ===========
tt         0.3987      0.1559      0.30        0.1469
ss         0.3776      0.0675      0.30        0.0360
ss_cold    0.4826      0.0903      0.25        0.0692
=========  ==========  ==========  ==========  ===========

The condition holds at every corner. After the trip the winner rises above
VB + abs(Vthp) at ss, which no longer affects the decision.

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
tt         0.6211          0.5629    0.0582
ss         0.6031          0.5600    0.0431
ss_cold    0.6763          0.5942    0.0821
=========  ==============  ========  ==========

The seed paper selects MN3, MN4 and MNC so that they switch off only when the
latch inputs reach 2 Vthn. That level is measured with CLK high, as the OUT
level at which the current of the holding device MN4 falls to half its
holding value, and is compared with Vthn(MN4) + Vthn(MNC) in the following
table.

=========  ==========  =======  ==========
Corner     Level (V)   2 Vthn   Margin (V)
=========  ==========  =======  ==========
tt         0.5875      0.9195   -0.3321
ss         0.4975      0.9240   -0.4265
ss_cold    0.6285      1.1308   -0.5023
=========  ==========  =======  ==========

This condition is not met at any corner, and it is kept open in
signoff/pending. At 1.2 V the winner settles near TAIL, 0.85 V to 0.95 V, so
a trip at 2 Vthn would be reached late in the window or not at all, and at
ss_cold 2 Vthn lies above the 1.08 V supply. The cell is sized instead for
the property that the condition protects, a trip above the common-mode peak.

3.4 MT saturated
----------------

MT must stay saturated at the top of the common-mode range, or Is falls. The
margin VB + abs(Vthp) - V(TAIL) is taken from the falling edge until the
latch trips. Before that window TAIL is still falling from the hold state,
in which the winner conducts back into TAIL after the decision was taken,
and the least margin over the whole cycle lies there. Both are given in the
following table, with the highest common mode at which the judged margin
stays positive.

=========  ================  ===========  =============  ===============
Corner     Margin, 0.30 V    Whole cycle  Vsd - Vdsat    Holds up to vcm
=========  ================  ===========  =============  ===============
tt         0.0340            -0.0247      0.0252         0.30 V
ss         -0.0492           -0.0815      -0.0805        0.20 V
ss_cold    -0.0392           -0.0562      -0.0601        0.20 V
=========  ================  ===========  =============  ===============

The condition holds at tt and fails at ss and ss_cold above a common mode of
0.20 V, so it is kept open in signoff/pending. At 1.08 V the source-gate
voltage of the input pair, whose bulk is at VDD, and the overdrive of MT do
not fit above a 0.30 V input. Every decision is still right at 0.30 V and ss
(section 4), because MT then works in the linear region with a smaller Is.

3.5 On-resistance of MC1, MC2 and MC3
-------------------------------------

The on-resistance of the pre-discharge switches at the pre-discharge level is
given in the following table (bench on_resistance, each device alone, Vgs =
VDD). It is compared at every corner with V / Id of the same device inside
the cell.

=========  ==========  ==========  ==========
Corner     MC1, MC2    MC3         Level (V)
=========  ==========  ==========  ==========
tt         1.52 kohm   0.78 kohm   0.167
ss         3.05 kohm   1.73 kohm   0.242
ss_cold    2.25 kohm   1.21 kohm   0.164
=========  ==========  ==========  ==========

MC3 stays well on at ss_cold because the pre-discharge level is now deep.
The first cut's MC3 was 126 kohm there at a 0.49 V level.


4 Operation at the rated clock
==============================

The operating faults of the first cut are checked in the same runs, with the
results in the following table. The loser level is read at the end of the
sensing window and must lie 100 mV below Vthn of MS and MR. The winner must
stay below TAIL until the latch trips. After the trip the winner settles above
TAIL while CLK stays low (the hold case of bench csl_hold), so backward
conduction then no longer affects the decision. The value at the end of the
window is given for information.

=========  =======  ==============  =============  =========  ===========
Corner     Loser    Winner - TAIL   Winner - TAIL  Glitch     Decisions
           (V)      until the trip  window end     on repeat  right
=========  =======  ==============  =============  =========  ===========
tt         0.1262   -0.0244         0.0255         41.1 mV    45 of 45
ss         0.1977   -0.0249         0.0120         38.6 mV    45 of 45
ss_cold    0.2035   -0.0199         0.0011         54.8 mV    45 of 45
=========  =======  ==============  =============  =========  ===========

The glitch is the largest excursion of Q or QB from its held level while the
data repeats. Clock-to-Q and skew are printed but not judged by this study,
and are given in the following table (CLK through VDD / 2 to Q through
VDD / 2, mean of the 15 rising and 15 falling flips at each corner).

=========  ===========  ============  ==========  ==========
Corner     Q rising     Q falling     Mean        Skew
=========  ===========  ============  ==========  ==========
tt         189.7 ps     180.3 ps      185.0 ps    9.4 ps
ss         237.8 ps     228.8 ps      233.3 ps    8.9 ps
ss_cold    264.9 ps     242.2 ps      253.5 ps    22.7 ps
=========  ===========  ============  ==========  ==========

The specification limits the mean to 200 ps after extraction. The schematic
already exceeds it at ss by 33 ps, so the cell needs more speed at ss before
its layout can meet that row.


5 Offset budget
===============

The offset budget refers the threshold, current-factor and length mismatch
of each matched pair to the input (``python3 -m deskew_ring.budget``). The
kit's mismatch library (section mos_tt_mismatch) draws delvto with sigma =
A / sqrt(W L), with A = 3.9 mV um for sg13_lv_nmos and 2.2 mV um for
sg13_lv_pmos, together with a current factor (0.50 % um and 0.33 % um), a
width (4 nm) and a length (2 nm) error. MN1 and MN2 are divided by the
integration gain G = gm_in (Vthn - Vpre) / I, where I is the current into
one SA output at the start of evaluation. G is 1.76 at tt (Vpre 0.167 V,
gm_in 0.635 mS, I 104 uA) and 1.26 at ss (Vpre 0.242 V, gm_in 0.457 mS,
I 76 uA).

5.1 Referrals
-------------

Each pair's referral to the input was taken twice: by the hand formula, and
by the search bench with one device shifted in a copy of the schematic. The
two are given in the following table, in mV of input offset per unit.

====================  ========  ===========  ===========  ===========  ===========
Change                Unit      tt, hand     tt, sim      ss, hand     ss, sim
====================  ========  ===========  ===========  ===========  ===========
MI1 delvto            mV        -1.000       -1.007       -1.000       -1.007
MP1 delvto            mV        0.478        0.491        0.475        0.488
MN1 delvto            mV        -0.567       -0.427       -0.793       -0.483
MC1 delvto            mV        -0.035       -0.037       -0.118       -0.098
MI1 length            nm        -0.788       -1.028       -0.799       -0.458
MP1 length            nm        0.204        0.147        0.212        0.153
MN1 length            nm        -0.159       0.436        -0.275       0.488
MC1 length            nm        -0.159       0.034        -0.367       0.009
1 fF on OUT           fF        10.25        6.73         9.96         5.13
====================  ========  ===========  ===========  ===========  ===========

The same referrals taken with the specification bench csl_offset, and the
referral of a charge step on OUT at the falling edge, are given in the
performance datasheet, section 4.

The threshold referrals agree within a factor of 1.7. The hand formula takes
a length error as a pure current factor, which gives the wrong sign for MN1
and MC1, and it puts a capacitance on OUT at 1.5 to 1.9 times the simulated
figure. The budget below therefore uses the simulated referrals, and the
hand figures stand only beside them.

5.2 Budget
----------

The budget with the simulated referrals is given in the following table as
the sigma of the input-referred offset of each pair, in mV.

=========  ==========  ===========  ===========  ==========  ==========
Pair       tt, Vth     tt, total    ss, Vth      ss, total   Hand, tt
=========  ==========  ===========  ===========  ==========  ==========
MI1/MI2    3.55        4.62         3.55         3.82        4.21
MP1/MP2    1.27        1.36         1.27         1.36        1.39
MN1/MN2    3.65        3.86         4.13         4.37        4.87
MC1/MC2    0.74        0.95         1.94         2.22        1.00
Total      5.30        6.24         5.92         6.36        6.66
=========  ==========  ===========  ===========  ==========  ==========

The total columns add the current-factor and length terms to the threshold
term. At the total sigma, 99 % of samples resolve an input of twice 2.576
sigma, that is 32.2 mVpp at tt and 32.8 mVpp at ss (34.3 mVpp and 44.5 mVpp
with the hand referrals). The latch pairs are left out, because a delvto of 1 mV on MS moves the
offset by 0.037 mV and one on MPS1 by 0.027 mV.

5.3 Monte Carlo
---------------

Fifty samples of the search bench were run on the schematic with the kit's
mismatch sections (seeds 1 to 50) at tt and at ss. The search makes a setting
decision at one end of the span before every decision under test, and runs
once after Q = 0 and once after Q = 1, so it returns the offset and the
hysteresis of each sample. The results are given in the following table.

===========================  ==========  ==========
Figure                       tt          ss
===========================  ==========  ==========
Budget sigma                 6.24 mV     6.36 mV
Sample sigma                 6.91 mV     6.95 mV
Sample mean                  0.14 mV     -0.14 mV
Hysteresis, mean             0.20 mV     1.59 mV
Offset, mismatch off         0.00 mV     0.00 mV
Hysteresis, mismatch off     0.11 mV     1.50 mV
99 % sensitivity, samples    35.8 mVpp   37.4 mVpp
===========================  ==========  ==========

The sample sigma lies 11 % above the budget at tt and 9 % at ss, within one
standard error of a 50-sample sigma (about 0.7 mV). The 99 % sensitivity is
twice 2.576 sample sigmas with half the mean hysteresis added, and lies below
the stated 50 mVpp at both corners. The schematic before MK1 and MK2 were added
(with MC3 at 0.8 um) gave a sample sigma of 7.22 mV at tt and 12.6 mV of
hysteresis, which took the 99 % sensitivity to 49.8 mVpp.

5.4 MP1 one finger wider
------------------------

Drawn one finger wider than MP2, MP1 carries Id / 4 more current into OUT,
which OUT then wins at a lower input. By hand the shift is -(Id / 4) / gm_in,
and the extra drain capacitance of the finger (0.63 fF) slows OUT by the
measured capacitance referral. The hand figures and one simulation without
mismatch are given in the following table.

=========  ==============  ===============  ==========  ============
Corner     Current term    Drain term       Hand sum    Simulated
=========  ==============  ===============  ==========  ============
tt         -15.33 mV       +4.21 mV         -11.12 mV   -10.89 mV
ss         -15.88 mV       +3.36 mV         -12.52 mV   -13.15 mV
=========  ==============  ===============  ==========  ============

The shift is about 11 mV, five to six times the 2 mV limit of the offset
mean row, so the fault that draws MP1 one finger wider is well inside the
reach of that row.


6 Rated corners
===============

The signed-off corners are tt and ss. At both, the pre-discharge, MP1 and
MP2 saturation and latch trip conditions hold, and so do the loser, winner
and decision checks. MT saturation holds at tt and at ss only up to a common
mode of 0.20 V, and the seed paper's 2 Vthn condition is met at neither. At
ss_cold every condition and check holds except MT saturation above 0.20 V and
the 2 Vthn condition, and no specification row runs there, so the cell is
not rated at ss_cold.


7 Runs
======

Every figure above comes from one of the runs in the following table, on the
schematic of commit 3d7172a, all on 2026-12-19.

=================================================================================  ==========================
Run                                                                                Figures
=================================================================================  ==========================
``python3 -m deskew_ring.threshold``                                               section 2
``python3 -m deskew_ring.sizing --open latch_paper,tail``                          sections 1.3, 3 and 4
``python3 -m deskew_ring.budget``                                                  section 5, tt and ss
``python3 -m deskew_ring.budget --corners ss --sample-corner ss``                  section 5.3, ss samples
=================================================================================  ==========================

``make study`` runs the first three.
