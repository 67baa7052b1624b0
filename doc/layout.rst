.. ======================================================================
.. layout.rst    dr_csl_saff floorplan and wiring
.. ======================================================================

=======================
dr_csl_saff layout
=======================

dr_csl_saff is drawn by the generator from cells/dr_csl_saff/params.toml as a
stack of device rows about one vertical axis, between a substrate tap and VSS
rail along the bottom edge and a well tap and VDD rail along the top edge. The
cell was 21.470 um by 35.385 um (759.7 um2) at commit e869912, with the sizes
of that commit. The re-sized cell is drawn on the same floorplan and is
23.325 um by 36.655 um (855.0 um2). Every figure below comes from the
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
1       nMOS    MC1 and MC2 at the ends, MN1/MN2, MC3          gates         diffusions
2       nMOS    MS and MR, MK1 and MK2                         gates         diffusions
3       nMOS    MQN and MQBN, MN3 and MN4, MNC                 gates         diffusions
4       pMOS    MQP and MQBP, MPS1 and MPS2                    diffusions    gates
5       pMOS    MP1/MP2 and MI1/MI2 at the ends                diffusions    gates
6       pMOS    MT, MB1                                        gates         diffusions
======  ======  =============================================  ============  ============

The latch stands on both sides of the well boundary (rows 2 to 4), so QN
and QBN stay within three rows, and the sense-amplifier core lies outside
it, its nMOS row below and its pMOS row above. OUT and OUTB therefore cross
the latch rows on their way between the core rows, and meet the gates of MS,
MR, MK1 and MK2 there.

MN1/MN2, MP1/MP2 and MI1/MI2 are placed common-centroid. MN1/MN2 stands
unsplit in the middle of row 1 (AABB beside BBAA), and the pairs of row 5 are
split, half of each pair's strips at the left end of the row and their
mirror image at the right end. MC1 and MC2 and every latch pair (MS and MR,
MK1 and MK2, MN3 and MN4, MPS1 and MPS2, and the output inverters) are drawn
as mirror images, the device of QN or OUT in the left half and its partner at
the mirrored place in the right half. As common-centroid strips in the
middle of their rows, the latch pairs ran the tracks of QN and QBN side by
side across the row. A mirror image matches the pair's random mismatch but
not a gradient across the cell. The threshold of these devices is worth at
most 0.1 mV of input offset per mV (sizing study, section 5.1). MC1/MC2
drawn as a split common-centroid pair at the row ends gave 8.0 mV of offset
and 128 ps of skew on the junction-mended netlist at tt (``make mended`` on
a copy of this floorplan), against 1.0 mV and 45 ps as drawn.

1.2 Wiring
----------

Each channel holds Metal2 tracks in slots, and every diffusion or gate that
faces the channel reaches its track by a Metal1 stub. Where two facing stubs
of different nets stand closer than Metal1 spacing, the upper one's track
lies two slots above the lower one's. Tracks that do not overlap share a
slot. A quiet net keeps an empty slot from every other quiet net. The slot order is chosen for the least stub length, a quiet
net's stubs counted four times, and for other tracks that lie as near to one
net of a quiet pair as to the other. Where the facing stubs allow it, the
stubs of a matched pair run to the outer of its two tracks, so that both nets
get the same Metal1. Every net of dr_csl_saff is quiet, which keeps the
outputs and latch nodes a slot away from VB, TAIL and the rails.

A net with tracks in two channels is joined by a Metal1 strap beside its
pins where the rows leave room, at mirrored positions for a matched pair.
Nets that find no such room, and the rails, use straps in the streets at
each side of the cell. Substrate taps under the VSS street straps tie the nMOS rows far from
the bottom rail, and the pMOS rows lie in one well tied by the top tap.
Dummy fingers stand only beside rail diffusion and are gated and tied to that
rail. Every port is on Metal2 at an edge: VSS along the bottom, VDD along the
top, CLK, D and Q at the left, DB and QB at the right.


2 Wiring capacitance
====================

The wiring of three floorplans is given in the following table, net by net.
The first floorplan is the layout built at commit f64124a (rows by device
kind, each in its own tap ring, joined by a Metal1 spine at the left edge).
The second is the layout built at commit 3d9d09d, with the latch's nMOS rows
below the core and its pMOS current sources above it. The third is this
floorplan, built at commit aa75064. A difference is the absolute difference of the two couplings. A
paired coupling compares C(N, OUT) + C(NB, OUT) with C(N, OUTB) + C(NB,
OUTB).

====================================  ==========  ==========  ==========  ========
Quantity                              First       Second      This        Limit
====================================  ==========  ==========  ==========  ========
wiring on OUT, fF                     50.36       12.36       14.97       10
wiring on OUTB, fF                    50.01       12.54       15.40       10
OUT against OUTB, fF                  0.342       0.182       0.433       0.07
CLK to OUT against OUTB, fF           0.835       0.060       0.229       0.025
TAIL to OUT against OUTB, fF          0.319       0.887       1.350       0.05
X to OUT against OUTB, fF             0           0           0.001       0.05
VB to OUT against OUTB, fF            0.246       0.001       1.234       0.05
D and DB paired, fF                   0.032       0.000       0.001       0.05
QN and QBN paired, fF                 2.259       0.014       0.028       0.05
Q and QB paired, fF                   1.072       0           0.014       0.05
QN to OUT against OUTB, fF            0.838       0.047       0.240       0.1
QBN to OUT against OUTB, fF           3.097       0.061       0.212       0.1
wiring on QN, fF                      67.38       14.71       6.70        10
wiring on QBN, fF                     58.91       15.56       6.98        10
QN against QBN, fF                    8.467       0.850       0.272       0.3
wiring on CLK, fF                     15.30       5.04        6.16        3
all wiring, fF                        327.6       131.9       101.1       80
cell area, um2                        1848.2      843.2       759.7       500
====================================  ==========  ==========  ==========  ========

The limit on OUT against OUTB is 0.07 fF rather than the plan's 0.2 fF, and
the limit on CLK against OUT and OUTB is 0.025 fF rather than 0.05 fF,
because 1 fF on OUT is worth 6.73 mV of input offset at tt and 1 fC drawn
out of OUT at the falling edge 17.0 mV at ss (performance datasheet,
section 4). The limits on QN and QBN to OUT against OUTB hold the latch's
kickback cancellation (the review of the re-sizing, RV-3).

The second floorplan was slow after extraction because of its latch. Its
QN and QBN crossed both core rows in the streets and coupled 3.24 fF to each
other, and Q and QB ran beside VB (3.43 fF and 2.70 fF), so a switching
output moved the gate of every current source. On its junction-mended
netlist at tt (``make mended``, performance datasheet, section 3.3) it
missed every flip of csl_dynamic, and its csl_offset search showed 48.2 mV
of hysteresis. This floorplan cuts those couplings to 0.96 fF, 0.03 fF and
0.03 fF, and gives a clock-to-Q of 261 ps and 13.7 mV of hysteresis there.

2.1 Limits not met
------------------

Eleven of the eighteen limits, the area among them, are not met, and each
keeps its row open in signoff/pending with the figure above. OUT and OUTB cross the three latch
rows between the core rows, and their totals come mostly from Metal1 stubs
beside other stubs at 0.51 um pitch and from tracks that span the widest
rows. MPS1 and MPS2 face the drains of MP1, MP2, MI1 and MI2 across one
channel, so VB's track there lies nearer OUTB than OUT, and TAIL's track in
the same channel is fixed by facing stubs. The couplings of QN and QBN to OUT
against OUTB have not been traced to single tracks. CLK reaches MC1, MC2 and
MC3 in row 1 and MNC in row 3, and leaves through the left edge only.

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
