.. ======================================================================
.. layout.rst    dr_csl_saff floorplan and wiring
.. ======================================================================

=======================
dr_csl_saff layout
=======================

dr_csl_saff is drawn by the generator from cells/dr_csl_saff/params.toml as a
stack of device rows about one vertical axis, between a substrate tap and VSS
rail along the bottom edge and a well tap and VDD rail along the top edge.
The cell is 24.780 um by 29.820 um (738.9 um2) at commit b75cddd. The
floorplan before it, drawn for older sizes and kept through the re-sizing,
was 23.325 um by 36.655 um (855.0 um2) at commit a2097a9. Every figure below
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
as the mirror image.

======  ======  ==================================================  ============  ============
Row     Kind    Devices, outside in                                 Below         Above
======  ======  ==================================================  ============  ============
0       rppd    RB, four segments of 12 um along the row            VSS end       VB end
1       nMOS    MQN and MQBN, MN3 and MN4, a 0.81 um space          gates         diffusions
2       nMOS    MK1 and MK2, MS and MR, MNC                         diffusions    gates
3       nMOS    MN1/MN2, MC1 and MC2, MC3                           gates         diffusions
4       pMOS    MQP and MQBP, MI1/MI2, MP1/MP2, a 1.15 um space     diffusions    gates
5       pMOS    MPS1 and MPS2, MB1 in two strips                    diffusions    gates
6       pMOS    MT in two strips                                    gates         diffusions
======  ======  ==================================================  ============  ============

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
them, so the gates on VB meet in two neighbouring channels. MQP and MQBP
stand at the ends of row 4 beside the Q and QB ports.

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
OUT, OUTB, TAIL, Q and QB are joined so. QN and QBN, which reach from the
channel below row 1 to the one above row 4, and the rails use straps in the
streets at each side of the cell, QN on the left and QBN on the right. VB, from the end of RB to the gates of
the pMOS rows, has one street strap on the left, outside the rails. The
cell's edges stand alike about the axis. Every port is on Metal2 at an
edge: VSS along the bottom, VDD along the top, CLK, D and Q at the left, DB
and QB at the right.


2 Wiring capacitance
====================

The wiring figures of the floorplan at commit a2097a9 and of this floorplan
at commit b75cddd are given in the following table. A difference is the
absolute difference of the two couplings. A paired coupling compares
C(N, OUT) + C(NB, OUT) with C(N, OUTB) + C(NB, OUTB). Each column was made
by ``python3 -m deskew_ring dr_csl_saff``, ``signoff extract
signoff/saff.toml`` and ``python3 -m deskew_ring.wiring`` on the layout of
its commit.

====================================  ==========  ==========  ========
Quantity                              a2097a9     b75cddd     Limit
====================================  ==========  ==========  ========
wiring on OUT, fF                     18.36       14.93       10
wiring on OUTB, fF                    18.05       14.93       10
OUT against OUTB, fF                  0.309       0.005       0.07
CLK to OUT against OUTB, fF           0.153       0.082       0.025
TAIL to OUT against OUTB, fF          1.350       0.030       0.05
X to OUT against OUTB, fF             0.000       0.001       0.05
VB to OUT against OUTB, fF            0.015       0.000       0.05
D and DB paired, fF                   0.001       0.002       0.05
QN and QBN paired, fF                 0.132       0.040       0.05
Q and QB paired, fF                   0.002       0.040       0.05
QN to OUT against OUTB, fF            0.076       0.067       0.1
QBN to OUT against OUTB, fF           0.209       0.028       0.1
wiring on QN, fF                      11.37       12.69       10
wiring on QBN, fF                     11.89       12.28       10
QN against QBN, fF                    0.522       0.413       0.3
wiring on CLK, fF                     7.66        4.00        3
all wiring, fF                        120.3       98.2        80
cell area, um2                        855.0       738.9       500
====================================  ==========  ==========  ========

The wiring on each net, the sum of every capacitor of the netlist with the
net at one end, is given in the following table for the same two layouts.

========  ==========  ==========
Net       a2097a9     b75cddd
========  ==========  ==========
VSS       47.06       37.97
VB        44.01       19.17
VDD       40.29       31.45
OUT       18.36       14.93
OUTB      18.05       14.93
TAIL      15.23       14.33
QN        11.37       12.69
QBN       11.89       12.28
CLK       7.66        4.00
D         3.48        4.18
DB        3.91        4.51
Q         1.94        4.06
QB        2.82        4.00
K1        2.35        3.99
K2        3.01        3.99
X         1.44        2.15
========  ==========  ==========

The limit on OUT against OUTB is 0.07 fF rather than the plan's 0.2 fF, and
the limit on CLK against OUT and OUTB is 0.025 fF rather than 0.05 fF,
because 1 fF on OUT is worth 6.73 mV of input offset at tt and 1 fC drawn
out of OUT at the falling edge 17.0 mV at ss (performance datasheet,
section 4). The limits on QN and QBN to OUT against OUTB hold the latch's
kickback cancellation (the review of the re-sizing, RV-3).

2.1 Limits not met
------------------

Nine of the eighteen limits, the area among them, are not met, and each
keeps its row open in signoff/pending with the figure above. The causes
are traced to the following shapes.

* OUT and OUTB: about 7.2 fF each to VSS and VDD together, mostly in the
  boundary channel, whose VSS and VDD tracks (the sources of MN1/MN2 and
  MP1/MP2), each kept a slot away from its neighbours, make it nine slots
  tall, so every OUT and OUTB stub crosses about half of it. OUT couples
  4.4 fF to OUTB, in the rows of the cross-coupled MN1/MN2 and along their
  tracks.
* CLK against OUT and OUTB: MC3 (OUT to OUTB) stands alone on the axis,
  and the CLK stubs of MC1 to MC3 cross the OUT track while the one of MNC
  crosses the OUTB track (1.23 fF against 1.15 fF).
* QN and QBN: their street straps reach from the channel below row 1 to
  the one above row 4, about 18 um each, because MPS1 and MPS2 lie three
  rows above the latch nMOS. QN against QBN comes from VB, whose single street
  and track in the channel above row 4 lie on the QN side.
* CLK: the port track runs from the axis to the left edge in the gate
  channel of row 3, about 14 um.
* All wiring and area: the inner VSS and VDD tracks with their street
  straps, VB's gate bars over the well (10.8 fF between VB and VDD), and
  the 5 um tall row of RB, which is 13 um long in a 24.8 um wide cell.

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
