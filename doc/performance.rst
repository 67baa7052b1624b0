.. ======================================================================
.. performance.rst    dr_csl_saff ratings and measured performance
.. ======================================================================

=========================
dr_csl_saff performance
=========================

dr_csl_saff is rated at a 2 GHz clock with 50 mVpp of differential input
about a common mode of 0.10 V to 0.30 V, into 5 fF on each of Q and QB. The
specification rows are measured by the benches of section 2 on the netlist
that ``signoff`` extracts with Magic, at tt (1.2 V, 25 C) and ss (1.08 V,
125 C). The figures below are those of the re-sized cell (sizing study,
section 7) on the floorplan redrawn for its sizes (layout datasheet), as
built at commit f6d7ff9. At tt the cell resolves every decision and meets
its offset rows, but it is too slow for the 2 GHz rating: its clock-to-Q is
249 ps at tt and 283 ps at ss against 200 ps. At ss, with the ideal clock
and bit patterns of the benches, a high Q falls short of its level by the
next edge, and with CLK edges of 150 ps decisions come out with the
wrong sign (section 3.1). signoff/pending gives every open row. The runs
behind every figure are listed in section 7.


1 Ratings
=========

The rated figures are held once, as ngspice parameters in
benches/ratings.sp, which every bench includes. They are given in the
following table.

==================================  ===========  ==========
Rating                              Parameter    Value
==================================  ===========  ==========
clock frequency                     fclk         2 GHz
sensitivity, V(D) - V(DB) pk-pk     sens_mvpp    50 mVpp
common mode of D and DB             vcm          0.20 V
load on each of Q and QB            cload        5 fF
==================================  ===========  ==========

D and DB each move by 12.5 mV about vcm, so V(D) - V(DB) is plus or minus
25 mV. D and DB must be held after the falling edge of CLK until the
decision is taken, and an input that changes soon after that edge is decided
wrongly. csl_resolve, csl_dynamic and csl_offset change the input at the
rising edge, mid-way between decisions, and setup and hold are not
characterised yet (saff:arcs). The common-mode row runs the resolve bench
with vcm at 0.10 V and 0.30 V. The kit's flip-flop is measured at the same
load (section 3.2).


2 Benches
=========

Each bench is a plain ngspice deck in benches/ that signoff runs with the
corner's models, on the extracted netlist. The benches are given in the
following table.

===========  ======================================  ==================================================
Bench        Figures                                 Method
===========  ======================================  ==================================================
csl_resolve  correct, sensitivity_mvpp, fclk_ghz     Eight decisions on the bits 0 1 1 0 0 1 0 1. Each
                                                     is read just before the next falling edge, and is
                                                     right when Q and QB lie beyond 80 % and 20 % of the
                                                     supply on the side of its bit. The rated figures
                                                     are printed only when every decision is right.
csl_dynamic  clock_ff, clk_q_ps, skew_ps,            Eleven decisions on 1 0 1 0 1 0 0 0 1 1 1. Clock
             glitch_mv, power_uw                     charge is taken through the CLK source over four
                                                     rising edges, clock-to-Q from CLK through VDD / 2 to
                                                     Q through VDD / 2 over three rising and three
                                                     falling flips, the glitch over the four repeats,
                                                     and the power from VDD over four periods of
                                                     alternating data. A missed flip leaves clock-to-Q,
                                                     skew and glitch unprinted.
csl_offset   search_mv, rise_mv, fall_mv,            Two 14-step binary searches over plus and minus
             hysteresis_mv                           100 mV, one after a setting decision that leaves
                                                     Q = 0 and one after Q = 1. Each step is a setting
                                                     decision and the decision under test one period
                                                     later, in a fresh transient from the operating
                                                     point. search_mv is the mean of the two thresholds.
                                                     A bracket that ends at either end of the span, or a
                                                     setting decision that leaves Q at the wrong level,
                                                     fails the run. An edge check then decides the end
                                                     of the span opposite each setting value, with the
                                                     input returned to the setting value as CLK starts
                                                     to rise, and a cell that keeps the input of the
                                                     rising edge fails the run.
csl_hold     held_low, held_high                     A decision to each level, then CLK held low for 20
                                                     ns while the input reverses 1 ns after the edge.
                                                     Held means Q and QB still show the decision.
csl_stop     held_low, held_high                     The same with CLK held high for 20 ns.
===========  ======================================  ==================================================

CLK comes from an ideal source with 20 ps edges, at 50 % duty in
csl_resolve, csl_dynamic and csl_offset.
The power is that of the VDD supply alone. The CLK source delivers another
clock_ff VDD^2 fclk, about 27 uW at tt on Magic's netlist. The hysteresis
row holds hysteresis_mv of csl_offset within plus and minus 2 mV, because
the yield row's margin loses half of it.


3 Results
=========

3.1 Specification rows
----------------------

The rows at tt and ss are given in the following table. Magic's netlist is
the one that signoff judges. The schematic figures come from the same
benches on cells/dr_csl_saff/dr_csl_saff.spice, which has no junction or
wiring capacitance. The figures of the cell on the floorplan of commit
a2097a9, before the redraw, are given beside them.

=============================  ========  ==========  ==========  ==========  ==========  ==========  ==========
Row, figure                    Limit     Magic tt    Magic ss    a2097a9 tt  a2097a9 ss  Schem. tt   Schem. ss
=============================  ========  ==========  ==========  ==========  ==========  ==========  ==========
csl_sensitivity, correct       1         1           0           1           0           1           1
csl_cm_range, at 0.10 V        1         1           0           1           0           1           1
csl_cm_range, at 0.30 V        1         1           0           1           0           1           1
csl_offset_nominal, mV         +-2       1.06        0.60        3.04        2.15        0.00        0.00
csl_hysteresis, mV             +-2       3.37        34.97       3.50        42.41       0.62        2.45
csl_clock_load, fF             6         9.24        8.54        13.07       12.36       5.44        4.86
csl_clk_q, ps                  200       249.3       283.4       236.8       --          161.7       208.2
csl_skew, ps                   30        14.3        215.0       43.9        --          6.3         17.8
csl_glitch, mV                 120       50.2        351.0       86.8        --          45.0        44.1
csl_hold_low, csl_hold_high    1         1, 1        1, 1        1, 1        1, 1        1, 1        1, 1
csl_stop_low, csl_stop_high    1         1, 1        1, 1        1, 1        1, 1        1, 1        1, 1
csl_power, uW (stretch)        300       583.5       380.5       583.7       373.2       557.9       364.3
=============================  ========  ==========  ==========  ==========  ==========  ==========  ==========

A dash is a figure that the bench does not print, because Q missed a flip.
At tt every row but the clock load, clock-to-Q and hysteresis is met. At ss,
with the clock and bit patterns of section 2, Q rises 390.9 ps after the
edge (falling Q 175.9 ps), so a high Q reaches only 0.66 V to 0.79 V by the
read at the next falling edge, against 80 % of the supply, and the resolve
rows fail. Falling Q at ss therefore starts from a high that has not
settled. With CLK edges of 150 ps at ss the latch keeps its previous state
and decisions come out with the wrong sign. The skew and the glitch at ss
follow from the same slow rise. At tt rising Q takes 256.5 ps and falling Q
242.2 ps.

The wiring costs the cell 88 ps of clock-to-Q at tt and 75 ps at ss over the
schematic, and the schematic itself needs 208 ps at ss. Which net's wiring
costs what is measured in the layout datasheet, section 2.3. At ss the
setting decision of csl_offset is still settling when the decision under
test starts, which gives the large hysteresis there (sizing study, section
7.4). The clock load is 1.5 times the limit because of 3.97 fF of wiring on
CLK and the Miller charge of OUT, OUTB and the latch nodes (section 5).

3.2 Against the kit's flip-flop
-------------------------------

The kit's flip-flop sg13g2_dfrbp_1 is simulated from the kit's own netlist
with the methods of csl_dynamic (``python3 -m deskew_ring.kitref``), with
full-swing D and 5 fF on Q and Q_N, and captures on the rising edge. Its
figures are given in the following table beside those of dr_csl_saff on
Magic's netlist at the same clock.

==============================  ===========  ===========  ===========  ===========
Figure                          Kit, tt      Kit, ss      CSL, tt      CSL, ss
==============================  ===========  ===========  ===========  ===========
clock charge, fF, 2 GHz         3.75         3.49         9.24         8.54
clock-to-Q, ps, 2 GHz           175.8        288.8        249.3        283.4
skew, ps, 2 GHz                 19.1         34.3         14.3         215.0
power, uW, 2 GHz                110.5        87.3         583.5        380.5
clock charge, fF, 500 MHz       3.75         3.56         9.17         8.71
clock-to-Q, ps, 500 MHz         175.4        276.9        244.4        290.8
skew, ps, 500 MHz               19.5         26.4         18.5         107.5
power, uW, 500 MHz              27.7         22.2         503.6        318.8
==============================  ===========  ===========  ===========  ===========

At 500 MHz and tt the kit's flip-flop takes 166 ps for falling Q and 185 ps
for rising Q. At ss and 2 GHz its rising Q (306 ps) comes after the next
falling edge of CLK. At 2 GHz dr_csl_saff is 73 ps slower than the kit's
flip-flop at tt, and draws 2.5 times its clock charge and 5.3 times its
power at tt. At ss it misses its read level (section 3.1), so its ss
clock-to-Q is not comparable. It draws static current in its current
sources, so its power falls little with the clock. At ss its rising Q is 391
ps at 2 GHz and 345 ps at 500 MHz, so the slow rise of section 3.1 is not
only the short period.

3.3 Monte Carlo rows
--------------------

The Monte Carlo rows draw the kit's mismatch sections with signoff's fixed
seeds, 200 samples of csl_resolve at each of tt and ss for csl_yield and 50
samples of csl_offset at tt for csl_offset_mean. Their figures are given in
the following table, with two further seed sets and the seed set of the
design review drawn by ``make seeds`` (``signoff run --seed N``, which
judges csl_offset_mean alone).

=====================================  ============  ============  ==========
Row, figure                            Seed set      Value         Limit
=====================================  ============  ============  ==========
csl_yield, share right at tt           signoff's     1.000         0.99
csl_yield, share right at ss           signoff's     0.005         0.99
csl_offset_mean, mV at tt              signoff's     1.47          +-2
csl_offset_sigma_goal, mV at tt        signoff's     3.83          4
csl_offset_mean, mV at tt              1             1.77          +-2
csl_offset_mean, mV at tt              2             1.34          +-2
csl_offset_mean, mV at tt              20261220      0.70          +-2
csl_offset_mean, mV at tt, a2097a9     20261220      2.15          +-2
=====================================  ============  ============  ==========

Every decision of every sample is right at tt, and at ss one sample of 200
resolves, for the reason of section 3.1. The mean offset meets its row with
each of the four seed sets, and seed 20261220, with which the floorplan of
commit a2097a9 gave 2.15 mV, gives 0.70 mV on the redrawn cell. The sigma
of 3.83 mV over signoff's 50 samples on Magic's netlist is well below the
6.99 mV of 50 schematic samples with the same seed numbers in the sizing
study (section 5.2). Magic's netlist has a device for each finger, so one
seed draws other numbers there, and the difference has not been traced yet.

3.4 Junctions of MK1 and MK2
----------------------------

MK1 and MK2 have their sources on private nodes (K1 and K2), so no device
off the rails has its drain and source on one net, and Magic's netlist
gives every finger its drawn junctions (``python3 -m deskew_ring.junctions``).
Each finger of 0.6 um has 0.114 um2 of drain and source, and the fingers at
the ends of their strips 0.204 um2 on their outer side.


4 Offset referrals
==================

What a node error on OUT is worth at the input was measured on the
schematic of the re-sized cell with csl_offset, by the shift of search_mv in
a copy with one change (``python3 -m deskew_ring.referral``). The hand
formula divides a node error dV = dQ / C_out by the integration gain G =
gm_in (Vthn - Vpre) / I, with the operating point that the same command
prints (G is 1.947 at tt and 1.662 at ss, C_out 18.08 fF and 18.39 fF). The
referrals are given in the following table, in mV of search_mv per unit.

=================================  ======  ==========  ==========  ==========  ==========
Change                             Unit    tt, hand    tt, sim     ss, hand    ss, sim
=================================  ======  ==========  ==========  ==========  ==========
1 fF from OUT to VSS               fF      8.72        4.98        8.41        3.94
0.4 fC out of OUT at the edge      fC      28.41       9.98        32.72       11.12
0.4 fC into OUT at the edge        fC      28.41       10.25       32.72       11.48
0.2 fC out of OUT at the edge      fC      28.41       9.92        32.72       11.23
10 mV delvto on MN1                mV      -0.513      -0.412      -0.602      -0.409
=================================  ======  ==========  ==========  ==========  ==========

The charge step is 2.8 to 2.9 times smaller than the hand formula, because
the formula integrates only until the outputs reach Vthn (38 ps at tt),
while a step 100 ps after the edge still moves the threshold by 3.2 mV per
fC at tt and 5.1 mV at ss. The charge referral is therefore checked by a
second simulation: 0.3 fF from CLK to OUT moves the threshold by 16.7 mV to
16.8 mV per fF at tt and 15.7 mV to 15.9 mV at ss, against 17.1 mV to 17.2
mV and 15.9 mV to 16.2 mV predicted from the load and charge referrals with
CLK's full swing.

Each wiring limit is worth the shift that its coupling gives, with the
swing of the coupled net at the falling edge taken from a schematic
waveform and weighted by the delay referral. The limits worth more than
0.1 mV are given in the following table, at the worse of the two held
states.

===========================  ==========  ==========  ==========  ===============
Row                          Limit, fF   tt, mV      ss, mV      0.5 mV at, fF
===========================  ==========  ==========  ==========  ===============
csl_wiring_out_apart         0.07        0.349       0.276       0.100
csl_wiring_clk_apart         0.025       0.304       0.303       0.041
csl_wiring_x_apart           0.05        0.192       0.175       0.130
csl_wiring_qn_pair           0.05        0.143       0.117       0.174
csl_wiring_qn_out            0.1         0.287       0.235       0.174
csl_wiring_qbn_out           0.1         0.286       0.234       0.175
===========================  ==========  ==========  ==========  ===============

The limits on OUT against OUTB (the plan's 0.2 fF) and on CLK (0.05 fF)
were tightened from the referrals of the older sizes, and the re-sized
cell's referrals still put the plan's values above 0.5 mV (1.0 mV and 0.61
mV at tt), so the tightened limits stand. Every limit is worth less than 0.5
mV.


5 Second measurements
=====================

Each kind of figure that signoff does not re-simulate is compared at one
point with a second measurement, in the tests named in the following table.

=============  ===============================================  ==============  ==============  ========================
Figure         Second measurement                               Bench           Second          Test
=============  ===============================================  ==============  ==============  ========================
clock_ff       wiring on CLK plus the gate charge of MC1, MC2,  9.24 fF         7.79 fF         test_csl_second.py
               MC3 and MNC, Magic's netlist, tt
clock_ff       charge balance of every CLK capacitor and gate   9.24 fF         9.24 fF         test_csl_second.py
power_uw       i(vdd) integrated from a separate run, schem.    557.94 uW       557.88 uW       test_csl_second.py
clk_q_ps       crossings read from the waveform, schematic      164.86 ps rise  164.86 ps rise  test_csl_dynamic.py
search_mv      60 mV in series with D, schematic, tt            shift of 60 mV  within 0.1 mV   test_csl_offset.py
correct        a stand-in that decides one bit wrong            0               0               test_csl_resolve.py
=============  ===============================================  ==============  ==============  ========================

The wiring and gate charges fall 1.45 fF short of the bench, which is the
Miller charge of OUT, OUTB and the latch nodes moving during the edge. The
waveform gives 158.60 ps for falling Q, equal to the bench's figure.


6 Run budget
============

The seconds per run of each bench on Magic's netlist are given in the
following table, from the file times of the run folders of the sign-off run
of section 7, which ran six at a time on six cores of the 8-core machine.

===========  ==========  ==========  ============
Bench        Seconds     Runs in     Core-minutes
             a run       sign-off
===========  ==========  ==========  ============
csl_resolve  9.3         406         63.3
csl_offset   56.5        52          48.9
csl_dynamic  19.9        2           0.7
csl_hold     61.6        2           2.1
csl_stop     54.5        2           1.8
===========  ==========  ==========  ============

csl_resolve runs 200 samples at each of tt and ss for csl_yield, and
csl_offset runs 50 samples at tt for csl_offset_mean. The specification
check took 1201 s of that run. Pinned to two cores (``taskset -c 0,1
signoff run signoff/saff.toml --only spec`` on a clean clone), it took
3332 s (55.5 minutes) at commit f6d7ff9, with runs of 8.7 s for
csl_resolve and 55.7 s for csl_offset, so CI on a two-core machine does
not fit 60 minutes with these counts. The edge check of csl_offset adds
two transients of 1.04 ns to each of its runs.


7 Runs
======

Every figure above comes from one of the runs in the following table, on
the layout and schematic of commit f6d7ff9 (the bench and study files of
later commits change no figure) unless the table names another commit. The
two failing cases that sections 1 and 3.1 give in words, an input that
changes soon after the falling edge and CLK edges of 150 ps, were run on
Magic's netlist with copies of csl_resolve that are not committed.

=========================================================================  =====================================
Run                                                                        Figures
=========================================================================  =====================================
``signoff run signoff/saff.toml -j 6``                                     sections 3.1 (Magic), 3.3, 6
``signoff sim signoff/saff.toml csl_resolve csl_dynamic csl_offset``       section 3.1 (a2097a9), on the
``csl_hold csl_stop --samples 0 --corner tt,ss``                           layout of commit a2097a9
``signoff sim signoff/saff.toml csl_resolve csl_dynamic csl_offset``       section 3.1 (schematic)
``csl_hold csl_stop --schematic --samples 0 --corner tt,ss``
``signoff sim signoff/saff.toml csl_dynamic --at fclk=0.5g``               section 3.2 (500 MHz)
``--samples 0 --corner tt,ss``
``python3 -m deskew_ring.kitref``                                          section 3.2 (kit), commit aa75064
``make seeds``                                                             section 3.3 (seed sets)
``python3 -m deskew_ring.junctions``                                       section 3.4
``python3 -m deskew_ring.referral``                                        section 4, on the schematic, which
                                                                           is unchanged since commit 4c7be01
``python3 -m pytest -s tests/test_csl_second.py``                          section 5
``tests/test_csl_dynamic.py tests/test_csl_offset.py``
=========================================================================  =====================================
