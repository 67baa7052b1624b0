# deskew-ring

deskew-ring draws the differential receive path of an IHP SG13G2 pad ring in Python. A current-steering sense-amplifier flip-flop (CSL-SAFF) is generated as a LEF block from a table of the kit's rule values, with its matched pairs placed common-centroid between dummies and inside closed guard rings. The conventional voltage sense-amplifier flip-flop follows as a baseline, then pad-pitch slices and a short ring segment.

## 1 Cells

The cells built today are listed in the following table. Sizes are those of the last build.

| Cell | Function | Ports | Size |
|---|---|---|---|
| dr_csl_saff | CSL-SAFF, captures on the falling edge of CLK | CLK, D, DB, Q, QB, VDD, VSS | 34.845 um x 53.040 um |

Every port lies on Metal2 at the right edge of the block, and nothing is drawn above Metal2, so a pad slice keeps Metal3 and up for its rails. Cells that are planned but not built yet are listed in signoff/pending.

## 2 Layout synthesis

rules/sg13g2_rules.toml holds every rule value that the generators draw, each with the name of the rule in the SG13G2 layout rules and the key under which the kit's KLayout DRC deck reads its value. A test requires each value to equal the deck's. cells/CELL/params.toml gives the devices (model, width, length, fingers and nets) and the floorplan as rows of groups. A group is either a matched pair or a sequence of devices.

The generator draws each transistor as fingers of one width. A matched pair is split into units of two fingers that share a drain, and is drawn as two strips side by side, the second the first with the two devices swapped (AABB beside BBAA for four fingers each, AB beside BA for two). The centroids coincide, and each device has one strip end beside a dummy. A strip of two-finger units ends on the common source, and a strip of single fingers on the two drains. Unequal pairs (N + 1 fingers against N) are interleaved in one strip as evenly as their counts allow. Every strip of a pair has a dummy finger at each end, tied to the diffusion it sits beside, so that LVS drops it as shorted.

Each row sits in a closed, fully contacted tap ring. Terminals reach Metal2 tracks in a channel below each row (diffusions) and above it (gates), and a spine of Metal1 trunks at the left edge joins the channels. The nets of a matched pair (OUT and OUTB, QN and QBN, Q and QB, D and DB) each lie between two rail tracks and two rail trunks, their order alternates from channel to channel, and their stubs, tracks and trunks are drawn to equal lengths with equal via counts. The LEF is written from the same geometry.

## 3 Setting up and running

The flow needs the tools of the chip machine: the ihp-sg13g2 kit under $PDK_ROOT, KLayout, Magic, netgen, ngspice and the sign-off command `signoff`. The Python packages are listed in requirements.txt and are installed by `make` when they are missing.

The two commands are:

```
make        # build every cell into build/gds and build/lef
make test   # pytest, then signoff run signoff/saff.toml
```

`make benchmark` prints the time of one build of dr_csl_saff. `make study` runs the sizing study of dr_csl_saff on its schematic at tt, ss and ss_cold: the thresholds of its devices, the sizing conditions and the offset budget with a 50-sample Monte Carlo run. It takes about 12 minutes on 8 cores, and its results are written up in doc/sizing.rst.

## 4 Sign-off

`signoff` is the project's sign-off tool and must be installed on the machine. `signoff run signoff/saff.toml` judges DRC, LVS, extraction, LEF, originality, committed views, the specification rows and the planted faults of the Release 1 cells. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints on every run. No release is cut while that list holds a row.

The configuration signoff/saff.toml includes the specification signoff/saff.limits.toml, which is locked and copied unchanged.

## 5 Planted faults

Each fault is a patch under tests/faults that signoff applies to a copy of the project before it rebuilds and checks the copy. The faults are given in the following table.

| Fault | Patch | Must fail |
|---|---|---|
| rule_below | Cnt.a in the rule table 5 nm below the deck's value | drc |
