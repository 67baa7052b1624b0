# deskew-ring

deskew-ring draws the differential receive path of an IHP SG13G2 pad ring in Python. A current-steering sense-amplifier flip-flop (CSL-SAFF) is generated as a LEF block from a table of the kit's rule values, with its input pair, current sources and cross-coupled pair placed common-centroid and its rows between a substrate tap at the bottom and a well tap at the top. The conventional voltage sense-amplifier flip-flop follows as a baseline, then pad-pitch slices and a short ring segment.

## 1 Cells

The cells built today are listed in the following table. Sizes are those of the last build.

| Cell | Function | Ports | Size |
|---|---|---|---|
| dr_csl_saff | CSL-SAFF, captures on the falling edge of CLK | CLK, D, DB, Q, QB, VDD, VSS | 24.000 um x 30.230 um |

Every port lies on Metal2 at an edge of the block: VSS along the bottom, VDD along the top, CLK, D and Q at the left and DB and QB at the right. Nothing is drawn above Metal2, so a pad slice keeps Metal3 and up for its rails. Cells that are planned but not built yet are listed in signoff/pending. The floorplan and its wiring are described in the layout datasheet of dr_csl_saff (doc/layout.rst).

## 2 Layout synthesis

rules/sg13g2_rules.toml holds every rule value that the generators draw, each with the name of the rule in the SG13G2 layout rules and the key under which the kit's KLayout DRC deck reads its value. A test requires each value to equal the deck's. cells/CELL/params.toml gives the devices (model, width, length, fingers and nets) and the floorplan as rows of groups. A group is either a matched pair or a sequence of devices.

The generator draws each transistor as fingers of one width. A matched pair is split into units of two fingers that share a drain and is drawn as strips in which the two devices share a centroid (AABB and BBAA for four fingers each, AB and BA for two). A split group sends half of its strips to each end of its row, mirrored, so that a pair of the core is symmetric about the axis of the cell. A split group of two single devices puts them at mirrored places, one in each half of the row, the second drawn end for end, which is how the latch pairs and MC1/MC2 are drawn. A row may set the gap between its strips, which lets the contact columns of two facing rows keep one grid, and may hold empty room in its middle or, split, at each end, and a device may be drawn as several strips. Unequal pairs (N + 1 fingers against N) are interleaved in one strip as evenly as their counts allow. A dummy finger stands only beside rail diffusion and is gated and tied to that rail, so no dummy loads a signal net. Neighbouring gates of one net share a Metal1 bar.

The rows are stacked about the axis from the params file, nMOS and rppd rows below and pMOS rows above in one well, and a row may be flipped so that its gates face down. Each pair of neighbouring rows shares one channel of Metal2 tracks, which a Metal1 stub joins to every diffusion or gate that faces it. Tracks share a slot where they do not overlap, the order of the tracks keeps the facing stubs of different nets apart with the least stub length, a quiet net (params key quiet) keeps an empty slot from another quiet net, and a shielded net (key shield) from every net. A net named in between runs its track between the tracks of a matched pair. A net with tracks in more than one channel is joined by a Metal1 strap placed beside its pins where the rows leave room, a matched pair at mirrored positions. Rails, and nets that find no such room, use straps in a street at each side of the cell, a matched pair one street each and a net named in streets only the street it names, and substrate taps under the VSS straps tie the rows far from the bottom rail. A net keeps the local straps that found room, and its street strap reaches only the tracks on each side of a missing one. VSS and VDD share a street where the reach of VSS towards the well stops a Metal1 space short of the lowest VDD track. A track runs only between its outermost terminals and straps, and only the rails and ports reach the cell edge. The LEF is written from the same geometry.

## 3 Setting up and running

The flow needs the tools of the chip machine: the ihp-sg13g2 kit under $PDK_ROOT, KLayout, Magic, netgen, ngspice and the sign-off command `signoff`. The Python packages are listed in requirements.txt and are installed by `make` when they are missing.

The two commands are:

```
make        # build every cell into build/gds and build/lef
make test   # pytest, then signoff run signoff/saff.toml
```

`make picture` draws a PNG of each built cell into build/doc. `make benchmark` prints the time of one build of dr_csl_saff. `make wired` writes build/wired/dr_csl_saff.spice, the schematic with the wiring of the last drawn layout from cells/dr_csl_saff/wiring.csv, scaled as cells/dr_csl_saff/wiring_scale.toml states, and `make margins` judges the sizing targets of cells/dr_csl_saff/margins.toml on it and on Magic's netlist where one has been extracted. `make study` runs the sizing study of dr_csl_saff on its schematic at tt, ss and ss_cold: the thresholds of its devices, the sizing conditions, the clock charge by part on the wiring schematic and the offset budget with a 50-sample Monte Carlo run. It then measures the offset referrals with the csl_offset bench and simulates the kit's flip-flop sg13g2_dfrbp_1 with the methods of csl_dynamic. The results are written up in doc/sizing.rst and doc/performance.rst. `make wiring-cost` puts the wiring of Magic's netlist of the built cell on the schematic and measures clock-to-Q with each net's wiring in turn nearly removed (cells/dr_csl_saff/wiring_cost). `make seeds` draws the 50 mismatch samples of csl_offset_mean again with the seed sets 1, 2 and 20261220 (`signoff run --seed`), for review and without gating.

## 4 Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. `signoff run signoff/saff.toml` judges DRC, LVS, extraction, LEF, originality, committed views, the specification rows and the planted faults of the Release 1 cells. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints on every run. No release is cut while that list holds a row.

The configuration signoff/saff.toml includes the specification signoff/saff.limits.toml, which is locked and copied unchanged.

## 5 Specification benches

The specification rows of signoff/saff.limits.toml are measured by ngspice decks in benches/, which signoff runs on the netlist that it extracts with Magic, at tt and ss. Every deck includes benches/ratings.sp, which holds the rated clock (2 GHz), the stated sensitivity (50 mVpp of V(D) - V(DB)), the middle of the common-mode range (0.2 V) and the rated load on each of Q and QB (5 fF). The benches are given in the following table.

| Bench | Figures | Method |
|---|---|---|
| csl_resolve | correct, sensitivity_mvpp, fclk_ghz | eight decisions on the bits 0 1 1 0 0 1 0 1, each read just before the next falling edge |
| csl_dynamic | clock_ff, clk_q_ps, skew_ps, glitch_mv, power_uw | eleven decisions with alternating and repeated data |
| csl_offset | search_mv, hysteresis_mv | two 14-step binary searches, after Q = 0 and after Q = 1 |
| csl_hold | held_low, held_high | Q held through 20 ns of low clock while the input reverses |
| csl_stop | held_low, held_high | Q held through 20 ns of high clock while the input reverses |
| wiring | wiring figures by net | `python3 -m deskew_ring.wiring` on the extracted netlist |

MK1 and MK2 have their source on a private middle node (K1 and K2), so no MOS off the rails has its drain and source on one net and Magic's junctions come out as drawn. `python3 -m deskew_ring.junctions` lists every MOS of the extracted netlist off the rails whose drain and source are one net, and prints the source junction of each finger of MK1 and MK2 beside its drain junction. The figures of the benches, the referrals of offset and the comparison with the kit's flip-flop sg13g2_dfrbp_1 (`python3 -m deskew_ring.kitref`) are written up in the performance datasheet of dr_csl_saff (doc/performance.rst).

## 6 Planted faults

Each fault is a patch under tests/faults that signoff applies to a copy of the project before it rebuilds and checks the copy. The faults are given in the following table.

| Fault | Patch | Must fail |
|---|---|---|
| rule_below | Cnt.a in the rule table 5 nm below the deck's value | drc |
