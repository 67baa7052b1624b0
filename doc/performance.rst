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
125 C). The figures below are those of the cell as drawn at commit e869912,
before its re-sizing for the extracted wiring (sizing study, section 7).
That cell misses its rating after extraction: it is too slow at ss and its
hysteresis is too large. The junction-mended figures were made by the module
deskew_ring.mended of that commit, which is gone with the devices that needed
it. The re-sized cell keeps the floorplan of the layout datasheet until it is
redrawn for its sizes, and signoff/pending gives its open rows. The runs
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
25 mV. The common-mode row runs the resolve bench with vcm at 0.10 V and
0.30 V. The kit's flip-flop is measured at the same load (section 3.2).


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
===========  ======================================  ==================================================

The power is that of the VDD supply alone. The CLK source delivers another
clock_ff VDD^2 fclk, about 14 uW at tt on the schematic.


3 Results
=========

3.1 Specification rows
----------------------

The rows at tt and ss are given in the following table. Magic's netlist is
the one that signoff judges. The junction-mended netlist is the same
netlist with the source junctions of MK1 and MK2 set to their drawn size
(section 3.3). The schematic figures come from the same benches on
cells/dr_csl_saff/dr_csl_saff.spice, which has no junction or wiring
capacitance. A dash is a figure that the bench does not print, because the
cell missed a decision or a flip.

=============================  ========  ==========  ==========  ==========  ==========  ==========  ==========
Row, figure                    Limit     Magic tt    Magic ss    Mended tt   Mended ss   Schem. tt   Schem. ss
=============================  ========  ==========  ==========  ==========  ==========  ==========  ==========
csl_sensitivity, correct       1         0           0           1           0           1           1
csl_cm_range, at 0.10 V        1         0           0           --          --          1           1
csl_cm_range, at 0.30 V        1         1           0           --          --          1           1
csl_offset_nominal, mV         +-2       1.66        4.22        1.05        2.28        0.00        0.00
hysteresis, mV                 --        22.06       93.86       13.73       39.21       0.11        1.43
csl_clock_load, fF             6         10.75       10.04       10.73       10.04       5.00        4.31
csl_clk_q, ps                  200       289.8       --          261.4       --          184.6       232.2
csl_skew, ps                   30        61.6        --          45.1        --          6.2         3.9
csl_glitch, mV                 120       696.8       --          104.6       --          38.6        30.1
csl_power, uW (stretch)        300       432.5       268.8       417.7       271.7       402.9       273.0
=============================  ========  ==========  ==========  ==========  ==========  ==========  ==========

On Magic's netlist at tt, rising Q takes 320.6 ps and falling Q 259.0 ps.
The Monte Carlo rows of the same run (kit mismatch sections, seeds 1 to N)
give a yield of 0.135 of 200 samples at tt and 0 at ss for csl_yield, and a
mean offset of 0.42 mV with a sigma of 5.40 mV over 50 samples at tt for
csl_offset_mean. That mean meets its 2 mV limit.

The cell is too slow at 2 GHz after extraction. The schematic already needs
232 ps at ss against the 200 ps limit (sizing study, section 4), and the
101 fF of wiring (15.0 fF and 15.4 fF on OUT and OUTB, 6.7 fF and 7.0 fF on
QN and QBN, layout datasheet, section 2) adds 77 ps at tt on the
junction-mended netlist. At ss Q
misses flips, and the setting decision of csl_offset is still settling when
the decision under test starts, which gives the large hysteresis. The clock
load is twice the limit because of 6.2 fF of wiring on CLK and 1.4 fF of
Miller charge from OUT, OUTB and the latch nodes (section 5).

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
clock charge, fF, 2 GHz         3.75         3.49         10.75        10.04
clock-to-Q, ps, 2 GHz           175.8        288.8        289.8        --
skew, ps, 2 GHz                 19.1         34.3         61.6         --
power, uW, 2 GHz                110.5        87.3         432.5        268.8
clock charge, fF, 500 MHz       3.75         3.56         10.54        10.01
clock-to-Q, ps, 500 MHz         175.4        276.9        327.4        406.3
skew, ps, 500 MHz               19.5         26.4         27.1         25.3
power, uW, 500 MHz              27.7         22.2         370.6        243.5
==============================  ===========  ===========  ===========  ===========

At 500 MHz and tt the kit's flip-flop takes 166 ps for falling Q and 185 ps
for rising Q. At ss and 2 GHz its rising Q (306 ps) comes after the next
falling edge of CLK. dr_csl_saff draws static current in its current
sources, so its power falls little with the clock. On Magic's netlist its
clock-to-Q is longer at 500 MHz than at 2 GHz, which has not been traced
yet.

3.3 Junctions of MK1 and MK2
----------------------------

MK1 and MK2 are nMOS capacitors whose drain and source are both on QN or
QBN. Magic merges the two sides of such a device into one terminal, and the
netlist that ``signoff extract`` writes then gives the other terminal the
whole node's area: a source junction of 12.05 um2 and 120 um on QN, and
11.69 um2 and 116 um on QBN, where each finger has about 0.2 um2 of
diffusion on each side of its gate. The junction capacitance of that area
loads each latch node. ``make mended`` writes the same netlist with the source
junction of every such device off the rails set to its drain junction and
runs csl_resolve, csl_dynamic and csl_offset on it
(``python3 -m deskew_ring.mended``). It prints the figures and judges
nothing. The fault stays open in signoff/pending as a tool row, and the
specification rows are judged on Magic's netlist as it is.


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
clock_ff       wiring on CLK plus the gate charge of MC1, MC2,  10.75 fF        9.39 fF         test_csl_second.py
               MC3 and MNC, Magic's netlist, tt
clock_ff       charge balance of every CLK capacitor and gate   10.75 fF        10.75 fF        test_csl_second.py
power_uw       i(vdd) integrated from a separate run, schem.    402.87 uW       402.84 uW       test_csl_second.py
clk_q_ps       crossings read from the waveform, schematic      187.73 ps rise  187.73 ps rise  test_csl_dynamic.py
search_mv      60 mV in series with D, schematic, tt            60.010 mV       60 mV           test_csl_offset.py
correct        a stand-in that decides one bit wrong            0               0               test_csl_resolve.py
=============  ===============================================  ==============  ==============  ========================

The wiring and gate charges fall 1.36 fF short of the bench, which is the
Miller charge of OUT, OUTB and the latch nodes moving during the edge. The
waveform gives 181.49 ps for falling Q, equal to the bench's figure.


6 Run budget
============

The seconds per run of each bench on Magic's netlist are given in the
following table, from the sign-off run of section 7 on the 8-core machine
with six runs at a time.

===========  ============  ============  ==========  ============
Bench        Simulated     Seconds       Runs in     Core-minutes
             time, ns      a run, tt     sign-off
===========  ============  ============  ==========  ============
csl_resolve  4.25          7.8           406         48.7
csl_offset   29.1          42.5          52          37.0
csl_dynamic  5.75          15.3          2           0.5
csl_hold     43.6          49.2          2           1.7
===========  ============  ============  ==========  ============

csl_resolve runs 200 samples at each of tt and ss for csl_yield and
csl_offset runs 50 samples at tt for csl_offset_mean. The specification
check took 893 s of the sign-off run's 15 min 13 s. A 2-core machine would
need about 45 minutes for these 88 core-minutes alone.
The edge check of csl_offset, added after that run, adds two transients of
1.04 ns to each of its runs.


7 Runs
======

Every figure above comes from one of the runs in the following table, all
on the layout and schematic of commit aa75064.

========================================================================  ==============================
Run                                                                       Figures
========================================================================  ==============================
``signoff run signoff/saff.toml -j 6``                                    sections 3.1 (Magic), 6
``python3 -m deskew_ring.mended`` (``make mended``)                       section 3.1 (mended)
``signoff sim signoff/saff.toml csl_resolve csl_dynamic csl_offset``      section 3.1 (schematic)
``--schematic --samples 0 --corner tt,ss``
``signoff sim signoff/saff.toml csl_dynamic --at fclk=0.5g``              section 3.2 (500 MHz)
``--samples 0 --corner tt,ss``
``python3 -m deskew_ring.kitref``                                         section 3.2 (kit)
``python3 -m deskew_ring.referral``                                       section 4
``python3 -m pytest tests/test_csl_second.py tests/test_csl_offset.py``   section 5
========================================================================  ==============================
