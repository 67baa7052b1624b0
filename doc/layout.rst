.. ======================================================================
.. layout.rst    dr_csl_saff floorplan and wiring
.. ======================================================================

=======================
dr_csl_saff layout
=======================

dr_csl_saff is drawn by the generator from cells/dr_csl_saff/params.toml as a
stack of device rows about one vertical axis, between a substrate tap and VSS
rail along the bottom edge and a well tap and VDD rail along the top edge.
The cell is 24.000 um by 30.230 um (725.5 um2) at commit 6bbcf5e. The
first redraw of the floorplan was 24.780 um by 29.820 um (738.9 um2) at
commit 7acce3a, and the floorplan before it, drawn for older sizes and kept
through the re-sizing, 23.325 um by 36.655 um (855.0 um2) at commit
a2097a9. Every figure below
comes from the netlist that ``signoff extract`` writes with Magic, read by
the wiring command bench (``python3 -m deskew_ring.wiring``), for the layout
built at the commit named with it. ``make picture`` draws the cell from its
GDS into build/doc/dr_csl_saff.png, which is not committed.


1 Floorplan
===========

1.1 Rows
--------

The rows are given in the following table, bottom to top. A flipped row has
its gates below its diffusions, so that two neighbouring rows face one
channel of tracks with the nets that they share. A device named with its
partner is split, one at each end of its part of the row, the partner drawn
as the mirror image. A split space stands at each end of the groups listed
after it.

======  ======  ==========================================================  ============  ============
Row     Kind    Devices, outside in                                         Below         Above
======  ======  ==========================================================  ============  ============
0       rppd    RB, four segments of 12 um along the row                    VSS end       VB end
1       nMOS    MQN and MQBN, 4.5 um spaces, MN3 and MN4, a 0.81 um space   gates         diffusions
2       nMOS    MK1 and MK2, MS and MR, MNC                                 diffusions    gates
3       nMOS    MN1/MN2, MC1 and MC2, MC3                                   gates         diffusions
4       pMOS    MQP and MQBP, MI1/MI2, MP1/MP2, a 1.15 um space             diffusions    gates
5       pMOS    MPS1 and MPS2, 2.5 um spaces, MB1 in two strips             diffusions    gates
6       pMOS    MT in two strips                                            gates         diffusions
======  ======  ==========================================================  ============  ============

The sense-amplifier core is rows 3 and 4, which face each other with their
diffusions across the well boundary, so OUT and OUTB have tracks in two
channels only, the boundary channel and the gate channel of row 3. The
strips of both rows stand 0.72 um apart, two contact pitches of a 0.13 um
finger, so their contact columns keep one grid, and each drain of MN1, MN2,
MI1 and MI2 faces a drain of its own net or a source. MI2 is the first of
its pair, so that the inner strips of MN1/MN2 and MI1/MI2 put OUT over
OUT. MC1, MC3 and MC2 stand on the axis between the halves of MN1/MN2, and
MP1/MP2 between the halves of MI1/MI2 with a 1.15 um space between them,
which makes the two middle blocks equally wide. CLK therefore reaches MC1
to MC3 in the middle, and TAIL has its strap on the axis through rows 4
and 5 to MT.

The latch nMOS stands below the core. MS, MR, MK1 and MK2 face the gate
channel of row 3 with their gates, so OUT and OUTB reach them there, and
MNC between them takes CLK in the same channel. Spaces of 0.05 um beside
MNC keep the gate terminals of MS and MR off those of MN1 and MN2, which
lets the CLK track run between the OUT and OUTB tracks. MN3 and MN4 share
X with MNC across the channel below row 2. MPS1 and MPS2 face the gates of
row 4 with their drains, and MT faces their gates across the channel above
them, so the gates on VB meet in two neighbouring channels. The 2.5 um
spaces of row 5 move MPS1 and MPS2 out over MQP and MQBP, next to the
ends of rows 2 to 4. MQP and MQBP
stand at the ends of row 4, and MQN and MQBN at the ends of row 1, where
the 4.5 um spaces put them under the straps of Q and QB, so the Q and QB
tracks below row 2 run only from the cell edge to MQN and MQBN.

MN1/MN2, MP1/MP2 and MI1/MI2 are placed common-centroid, their strips split
half to each end of their part of the row. Every other pair (MC1 and MC2,
MS and MR, MK1 and MK2, MN3 and MN4, MPS1 and MPS2, MQP and MQBP, MQN and
MQBN) is drawn as a mirror image, the device of QN or OUT on the left and
its partner's strip drawn end for end on the right. MT and MB1 are each
drawn as two strips, so that the axis stays free for TAIL.

1.2 Wiring
----------

Each channel holds Metal2 tracks in slots, and every diffusion or gate that
faces the channel reaches its track by a Metal1 stub. Where two facing stubs
of different nets stand closer than Metal1 spacing, the upper one's track
lies two slots above the lower one's. Tracks that do not overlap share a
slot, and a matched pair whose tracks clear each other takes one slot. A
quiet net keeps an empty slot from every other quiet net, and a shielded
net (OUT, OUTB, QN, QBN and CLK) keeps one from every net. Two quiet tracks
in one slot keep three track pitches between their ends. The CLK track runs
between the OUT and OUTB tracks in the gate channel of row 3, so that it
lies as near to one as to the other.

A net with tracks in two channels is joined by a Metal1 strap beside its
pins where the rows leave room, at mirrored positions for a matched pair.
OUT, OUTB, TAIL, Q and QB are joined so. A net that finds no such room for
one step keeps the local straps of its other steps, and a street strap joins
only the tracks on each side of the missing step. QN and QBN are joined by
local straps only, across row 1 beside MN3 and MN4 and from the channel
above row 1 to the one above row 4 just outside the ends of rows 2 to 4, QN
on the left and QBN on the right. VB has one street strap, on the left
outside the rails, from the end of RB to the channel above row 5. VSS and
VDD share one street slot on each side, because the VSS strap, which carries
the substrate taps, stops a Metal1 space short of the lowest VDD track. The
cell's edges stand alike about the axis. Every port is on Metal2 at an edge:
VSS along the bottom, VDD along the top, CLK, D and Q at the left, DB and QB
at the right.


2 Wiring capacitance
====================

The wiring figures of the floorplans at commits a2097a9 and 7acce3a and of
this floorplan at commit 6bbcf5e are given in the following table. A
difference is the absolute difference of the two couplings. A paired
coupling compares C(N, OUT) + C(NB, OUT) with C(N, OUTB) + C(NB, OUTB). Each
column was made by ``python3 -m deskew_ring dr_csl_saff``, ``signoff extract
signoff/saff.toml`` and ``python3 -m deskew_ring.wiring`` on the layout of
its commit.

====================================  ==========  ==========  ==========  ========
Quantity                              a2097a9     7acce3a     6bbcf5e     Limit
====================================  ==========  ==========  ==========  ========
wiring on OUT, fF                     18.36       14.93       14.92       10
wiring on OUTB, fF                    18.05       14.93       14.89       10
OUT against OUTB, fF                  0.309       0.005       0.024       0.07
CLK to OUT against OUTB, fF           0.153       0.082       0.082       0.025
TAIL to OUT against OUTB, fF          1.350       0.030       0.030       0.05
X to OUT against OUTB, fF             0.000       0.001       0.001       0.05
VB to OUT against OUTB, fF            0.015       0.000       0.005       0.05
D and DB paired, fF                   0.001       0.002       0.002       0.05
QN and QBN paired, fF                 0.132       0.040       0.039       0.05
Q and QB paired, fF                   0.002       0.040       0.040       0.05
QN to OUT against OUTB, fF            0.076       0.067       0.073       0.1
QBN to OUT against OUTB, fF           0.209       0.028       0.034       0.1
wiring on QN, fF                      11.37       12.69       11.38       10
wiring on QBN, fF                     11.89       12.28       11.09       10
QN against QBN, fF                    0.522       0.413       0.286       0.3
wiring on CLK, fF                     7.66        4.00        3.97        3
all wiring, fF                        120.3       98.2        96.1        80
cell area, um2                        855.0       738.9       725.5       500
====================================  ==========  ==========  ==========  ========

The wiring on each net, the sum of every capacitor of the netlist with the
net at one end, is given in the following table for the same three layouts.

========  ==========  ==========  ==========
Net       a2097a9     7acce3a     6bbcf5e
========  ==========  ==========  ==========
VSS       47.06       37.97       40.47
VB        44.01       19.17       21.77
VDD       40.29       31.45       31.36
OUT       18.36       14.93       14.92
OUTB      18.05       14.93       14.89
TAIL      15.23       14.33       14.36
QN        11.37       12.69       11.38
QBN       11.89       12.28       11.09
CLK       7.66        4.00        3.97
D         3.48        4.18        4.15
DB        3.91        4.51        4.45
Q         1.94        4.06        3.04
QB        2.82        4.00        3.01
K1        2.35        3.99        1.82
K2        3.01        3.99        1.82
X         1.44        2.15        1.92
========  ==========  ==========  ==========

The limit on OUT against OUTB is 0.07 fF rather than the plan's 0.2 fF, and
the limit on CLK against OUT and OUTB is 0.025 fF rather than 0.05 fF,
because 1 fF on OUT is worth 6.73 mV of input offset at tt and 1 fC drawn
out of OUT at the falling edge 17.0 mV at ss (performance datasheet,
section 4). The limits on QN and QBN to OUT against OUTB hold the latch's
kickback cancellation (the review of the re-sizing, RV-3).

2.1 Limits not met
------------------

Eight of the eighteen limits, the area among them, are not met, and each
keeps its row open in signoff/pending with the figure above. The causes
are traced to the following shapes.

* OUT and OUTB: about 7.1 fF each to VSS and VDD together, mostly in the
  boundary channel, whose VSS and VDD tracks (the sources of MN1/MN2 and
  MP1/MP2), each kept a slot away from its neighbours, make it nine slots
  tall, so every OUT and OUTB stub crosses about half of it. OUT couples
  4.4 fF to OUTB, in the rows of the cross-coupled MN1/MN2 and along their
  tracks.
* CLK against OUT and OUTB: MC3 (OUT to OUTB) stands alone on the axis,
  and the CLK stubs of MC1 to MC3 cross the OUT track while the one of MNC
  crosses the OUTB track (1.23 fF against 1.15 fF).
* QN and QBN: their straps reach from the channel above row 1 to the one
  above row 4, about 15 um each, because MPS1 and MPS2 lie three rows
  above the latch nMOS, and their tracks run about 9 um in the channel
  above row 1 and about 10 um below row 1, from MQN to the gate of MN4
  across the axis. Of the 11.4 fF on QN, 4.7 fF is to VSS (the substrate
  under these tracks, the VSS track two slots above QN's in the channel
  above row 1 and the shared rail street beside the strap), 2.3 fF to VDD,
  mostly the interleaved drains and sources of MPS1, 0.9 fF to VB and
  0.75 fF to Q.
* CLK: the port track runs from the axis to the left edge in the gate
  channel of row 3, about 14 um.
* All wiring and area: the inner VSS and VDD tracks with their street
  straps, VB's gate bars over the well (11.4 fF between VB and VDD), VB's
  street beside the shared rail street (VB carries 21.8 fF against 19.2 fF
  at commit 7acce3a), and the 5 um tall row of RB, which is 13 um long in
  a 24.0 um wide cell.

2.2 Check of the extraction
---------------------------

One figure of the kind that the wiring bench reports is compared with a hand
calculation from the Magic technology file of the kit (extract section,
Metal2 over substrate and Metal2 to Metal2 sidewall), on small test layouts
extracted by ``signoff extract`` in the wiring bench's test
test_metal2_against_hand_calculation. The comparison is given in the
following table.

==================================================  ==========  ==========
Case                                                Hand, aF    Magic, aF
==================================================  ==========  ==========
one Metal2 track, 20 um x 0.2 um, to substrate      1478.6      1478.6
two Metal2 tracks 20 um long at 0.21 um, coupling   4630.6      4553.4
two Metal2 tracks 20 um long at 1.0 um, coupling    847.5       845.0
==================================================  ==========  ==========

The hand figures use 18.18 aF/um2 of area, 34.80 aF/um of perimeter and a
sidewall coefficient of 40.98 aF/um over the spacing less 0.033 um. The test
allows 10 %.

2.3 Clock-to-Q
--------------

The latch nodes set most of the wiring's cost in speed. Clock-to-Q and the
difference of rising and falling clock-to-Q on Magic's netlist are given
in the following table, each the clk_q_ps and skew_ps figures of the
csl_dynamic bench run by ``python3 -m deskew_ring.margins --netlist
build/extracted/dr_csl_saff.spice`` on the layout of the commit named. The
limits are the specification's.

==============================  ==========  ==========  ========
Quantity                        7acce3a     6bbcf5e     Limit
==============================  ==========  ==========  ========
clock-to-Q at tt, ps            256.9       249.3       200
clock-to-Q at ss, ps            282.1       283.4       200
skew at tt, ps                  13.5        14.3        30
skew at ss, ps                  299.6       215.0       30
==============================  ==========  ==========  ========

What each net's wiring costs is measured on the schematic with the wiring
of Magic's netlist of this layout, once whole and once with one group of
nets' wiring scaled to 0.001 (``make wiring-cost``, scale files in
cells/dr_csl_saff/wiring_cost). The results are given in the following
table, in ps of csl_dynamic's clock-to-Q.

==============================  ==========  ==========  ==========  ==========
Wiring nearly removed           tt          ss          tt, gain    ss, gain
==============================  ==========  ==========  ==========  ==========
none                            257.9       288.7       --          --
QN and QBN                      197.4       279.0       60.5        9.7
OUT and OUTB                    220.7       278.6       37.2        10.1
Q and QB                        240.0       284.8       17.9        3.9
TAIL and VB                     251.8       300.9       6.1         -12.2
X                               253.2       292.1       4.7         -3.4
CLK                             254.5       315.5       3.4         -26.8
K1 and K2                       257.2       288.7       0.7         0.0
D and DB                        257.4       292.2       0.5         -3.5
==============================  ==========  ==========  ==========  ==========

The wiring schematic is 8.6 ps slower than Magic's netlist at tt and 5.3 ps
at ss. At tt the latch nodes cost the most, then OUT and OUTB. At ss no
one group gives back more than 10 ps, and without its wiring on CLK the
cell is 27 ps slower, which has not been traced yet. The schematic without any wiring needs 161.7 ps at tt
and 208.2 ps at ss (performance datasheet, section 3.1).

With MQN and MQBN under the Q and QB straps, Q and QB carry 1.0 fF less.
QN and QBN carry 1.31 fF and 1.19 fF less, with K1 and K2 on the slots
nearest row 2 (0.91 fF from QN to K1 against 1.98 fF), local straps in
place of the streets and MPS1 and MPS2 moved out, but QN keeps 11.4 fF
because MPS1 stays three rows above the latch nMOS. At ss clock-to-Q is
1.3 ps longer than at commit 7acce3a.

The rows of commit f40f5d7 (MPS1 and MPS2 not yet moved out) with MQN
and MQBN moved to the ends of row 3,
beside MQP and MQBP, were built and measured the same way but are not
drawn. Q carries 1.5 fF and clock-to-Q is 238.6 ps at tt and 282.3 ps at
ss, but MQN and MQBN then stand beside MN1 at both ends of the
common-centroid core, and the layout loses four limits that this floorplan
meets: OUT against OUTB (0.133 fF), QN and QBN paired (0.131 fF), Q and QB
paired (0.113 fF) and QN to OUT against OUTB (0.142 fF). OUT, OUTB and CLK
also carry more (15.26 fF, 15.39 fF and 4.32 fF).
