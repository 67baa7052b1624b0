.. ======================================================================
.. layout.rst    dr_csl_saff floorplan and wiring
.. ======================================================================

=======================
dr_csl_saff layout
=======================

dr_csl_saff is drawn by the generator from cells/dr_csl_saff/params.toml as a
stack of device rows about one vertical axis, between a substrate tap and VSS
rail along the bottom edge and a well tap and VDD rail along the top edge. The
cell is 24.590 um by 34.290 um (843.2 um2). Every figure below comes from the
netlist that ``signoff extract`` writes with Magic, read by the wiring command
bench (``python3 -m deskew_ring.wiring``), for the layout built at the commit
named with it. ``make picture`` draws the cell from its GDS into
build/doc/dr_csl_saff.png, which is not committed.


1 Floorplan
===========

1.1 Rows
--------

The rows are given in the following table, bottom to top. A flipped row has
its gates below its diffusions, so that two neighbouring rows face one
channel of tracks with the nets that they share.

======  ======  =============================================  ============  ============
Row     Kind    Devices                                        Below         Above
======  ======  =============================================  ============  ============
0       rppd    RB, four segments of 14 um along the row       VSS end       VB end
1       nMOS    MQN and MQBN at the ends, MN3/MN4, MNC         diffusions    gates
2       nMOS    MS/MR, MK1/MK2                                 diffusions    gates
3       nMOS    MN1/MN2 and MC1/MC2 at the ends, MC3           gates         diffusions
4       pMOS    MP1/MP2 and MI1/MI2 at the ends                diffusions    gates
5       pMOS    MQP and MQBP at the ends, MPS1/MPS2            gates         diffusions
6       pMOS    MT, MB1                                        diffusions    gates
======  ======  =============================================  ============  ============

The pairs of the sense-amplifier core (rows 3 and 4) are split: half of
each pair's strips stand at the left end of the row and their mirror image
at the right end, so the core is symmetric about the axis and each device of
a pair is its own mirror image. The latch pairs stand unsplit in the middle
of their rows ([AB] beside [BA]), which keeps QN and QBN within a few um.
OUT and OUTB meet in the channel between rows 2 and 3 (the gates of MS, MR,
MK1, MK2, MN1 and MN2) and in the channel between rows 3 and 4 (the drains of
MN1, MN2, MC1 to MC3, MI1, MI2, MP1 and MP2), and one pair of straps at
mirrored positions joins the two.

1.2 Wiring
----------

Each channel holds Metal2 tracks in slots, and every diffusion or gate that
faces the channel reaches its track by a Metal1 stub. Where two facing stubs
of different nets stand closer than Metal1 spacing, the upper one's track
lies two slots above the lower one's. Tracks that do not overlap share a
slot. The quiet nets OUT, OUTB, QN, QBN, Q, QB and CLK keep an empty slot
from each other. The slot order is chosen for the least stub length, a quiet
net's stubs counted four times, and for other tracks that lie as near to one
net of a quiet pair as to the other. Where the facing stubs allow it, the
stubs of a matched pair run to the outer of its two tracks, so that both nets
get the same Metal1. In this cell the stubs allow it only in the channels
that OUT and OUTB do not use.

A net with tracks in two channels is joined by a Metal1 strap beside its
pins where the rows leave room, at mirrored positions for a matched pair.
OUT, OUTB and CLK are joined that way. QN, QBN, Q, QB, TAIL, VB and the
rails find no such room and use straps in the streets at each side of the
cell. Substrate taps under the VSS street straps tie the nMOS rows far from
the bottom rail, and the pMOS rows lie in one well tied by the top tap.
Dummy fingers stand only beside rail diffusion and are gated and tied to that
rail. Every port is on Metal2 at an edge: VSS along the bottom, VDD along the
top, CLK, D and Q at the left, DB and QB at the right.


2 Wiring capacitance
====================

The wiring of the first floorplan and of this one is given in the following
table, net by net. The first floorplan is the layout built at commit f64124a
(rows by device kind, each in its own tap ring, joined by a Metal1 spine at
the left edge), this floorplan the layout built at commit f075750. A
difference is the absolute difference of the two couplings. A paired
coupling compares C(N, OUT) + C(NB, OUT) with C(N, OUTB) + C(NB, OUTB).

====================================  ============  ============  ========
Quantity                              First         This          Limit
====================================  ============  ============  ========
wiring on OUT, fF                     50.36         12.36         10
wiring on OUTB, fF                    50.01         12.54         10
OUT against OUTB, fF                  0.342         0.182         0.07
CLK to OUT against OUTB, fF           0.835         0.060         0.05
TAIL to OUT against OUTB, fF          0.319         0.887         0.05
X to OUT against OUTB, fF             0             0             0.05
VB to OUT against OUTB, fF            0.246         0.001         0.05
D and DB paired, fF                   0.032         0.000         0.05
QN and QBN paired, fF                 2.259         0.014         0.05
Q and QB paired, fF                   1.072         0             0.05
QN to OUT against OUTB, fF            0.838         0.047         0.1
QBN to OUT against OUTB, fF           3.097         0.061         0.1
wiring on QN, fF                      67.38         14.71         10
wiring on QBN, fF                     58.91         15.56         10
QN against QBN, fF                    8.467         0.850         0.3
wiring on CLK, fF                     15.30         5.04          3
all wiring, fF                        327.6         131.9         80
cell area, um2                        1848.2        843.2         500
====================================  ============  ============  ========

The limit on OUT against OUTB is 0.07 fF rather than the plan's 0.2 fF,
because the sizing study measured 6.73 mV of input offset per fF on OUT at
tt (section 5.1 of the sizing study), so 0.2 fF would be worth 1.35 mV. The
limits on QN and QBN to OUT against OUTB hold the latch's kickback
cancellation (the review of the re-sizing, RV-3, about 12 mV of hysteresis per
fF).

2.1 Limits not met
------------------

Eleven of the eighteen limits are not met, and each keeps its row open in
signoff/pending with the figure above. The totals on OUT, OUTB, QN, QBN and
CLK come mostly from Metal1 stubs that run beside other stubs at 0.51 um
pitch and from tracks that span the widest rows (18.5 um for row 4). The
latch's nMOS rows lie below the core and its pMOS current sources above it,
so QN and QBN cross both core rows in the streets. The core's mirror maps
each device onto itself, not OUT onto OUTB, so their stubs and their
neighbouring tracks differ. TAIL's track lies two slots from OUT's and four
from OUTB's in the channel under the input pair, where facing stubs fix the
order, and CLK's port track leaves through the left edge only. The streets
at the sides take about 2.7 um of the cell's width on each side, because
QN, QBN, Q, QB, TAIL and VB find no room for a strap between the rows.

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
