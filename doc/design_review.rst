.. ======================================================================
.. design_review.rst    Design review findings and their coverage
.. ======================================================================

=============
Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and who read only the requirements and the plan. Each reviewer worked
concrete cases through the whole design, looking for one kind of failure:
ordinary operation at tt, limits and mode changes at the worst corner, or the
budgets. The figures in the failing cases are the review's own and come from
hand calculations, the kit's model and LEF files, DC operating points of the
first-cut schematic and a few timed ngspice transients at schematic level. No
extracted netlist existed at the time. The plan was fixed for every finding.
The findings keep the numbering of the design review of the plan, and each row
gives the test or run that covers the finding now. A test or run that is not
built yet keeps its row in signoff/pending open.


1 Findings of the design review of the plan
===========================================

The findings, their fixes and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 18 18

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Status
   * - DR-1
     - high
     - MP1 drawn one finger wider shifts the offset of every sample by 14 to
       59 mV, which a sigma row does not see. A 25 mV yield bar still passes a
       good design (99.8% at a sigma of 4 mV), a shift past a fixed ramp span
       voids the run instead of failing it, and a placer limited to ABBA cannot
       draw N + 1 fingers against N.
     - The locked row csl_offset_mean (mean of 50 samples within ±2 mV) is the
       target of mp1_wider. Offset spans are at least ±100 mV. The placer
       interdigitates unequal pairs.
     - Generator test that draws an N + 1 against N finger pair and reads the
       counts back from the GDS (tests/test_generator.py). The fault
       mp1_wider against csl_offset_mean, and the hand calculation of the
       shift per width step in the sizing study.
     - Placer test in place. The fault, the offset row and the hand
       calculation are not built yet, and fault:mp1_wider, saff:faults,
       saff:spec and study:offset_budget stay open.
   * - DR-2
     - high
     - Deleting MC3 cannot fail csl_offset_agree or csl_yield. The offset is
       unchanged because MC3 scales the input and the MC1/MC2 mismatch alike,
       the residual points the right way and can only raise the yield, and the
       agreement row averages the up and down ramps. With a 25 mV input the
       residual at the end of pre-discharge was 8.9 mV with MC3 and 30.4 mV
       without it, and the hysteresis about 0 mV against 2.2 mV.
     - A Monte Carlo row on the function of MC3 (residual or hysteresis), with
       its bar set where a schematic run shows the healthy cell passing with
       margin and the copy failing. The row is locked at the next review.
     - The fault mc3_deleted against that row, with the schematic runs of both
       copies recorded beside it.
     - Not built yet. fault:mc3_deleted, saff:faults and saff:spec stay open.
   * - DR-3
     - high
     - The CI budget was short by a factor of 2 to 7. Timed runs took 2.5 to
       19 s for a 32-cycle resolve run and 24 s for a 256-cycle ramp, and the
       locked counts implied 160 to 745 core-minutes against about 120.
       Characterisation was undercounted at about 450 runs per cell and corner.
     - An eight-decision resolve pattern, offset sigma and mean from the
       search alone, ramp agreement on 10 samples with a coarse and a fine
       ramp, baseline yield on 100 samples, faults aimed at cheap rows and a
       3 by 3 characterisation grid. Sample counts are raised only inside
       measured times.
     - One timed sample of each bench on the extracted netlist, entered in the
       budget table, and the CI wall time of each landing.
     - Resolve, offset and dynamic benches in place and timed on Magic's
       netlist (performance datasheet, section 6): 7.8 s for an
       eight-decision resolve run and 42.5 s for an offset search at tt.
       The sign-off run's specification rows, with 400 resolve and 50
       offset samples, cost 88 core-minutes. The agreement bench is not
       written yet, and saff:spec:csl_offset_agree stays open.
   * - DR-4
     - high
     - The first cut cannot meet an 8 mV offset bar. MN1/MN2 at 1.0/0.13 um
       give 15 mV of sigma, divided only by an integration gain of about 1.5,
       which leaves about 11 mV in all. A pre-discharge window of Vthn − 100 mV
       to Vthn − 20 mV lowers that gain to 0.1 to 0.6.
     - An offset budget table in the sizing study with the integration gain as
       a figure, MN1/MN2 near 1 um² (2.0/0.5 um) and the pre-discharge depth
       set from the budget. No sigma bar is locked until measured. The stated
       sensitivity of at most 50 mVpp at 99% yield stays locked.
     - A 50-sample Monte Carlo run on the schematic and on the extracted
       layout, compared with the budget table.
     - Schematic part in place: the budget of the sizing study (dr_csl_saff
       sizing study, section 5) gives 6.54 mV at tt and 5.76 mV at ss, and
       50 samples of the search bench give 6.99 mV and 6.38 mV. MN1/MN2 are
       4.8/0.13 um (0.62 um²) with an integration gain of 1.95 at tt and
       1.66 at ss, so MN1/MN2 give 3.1 mV at both. On Magic's netlist of the
       re-sized cell, still on the floorplan of the old sizes, the 50 samples
       of csl_offset_mean give a sigma of 5.11 mV and a mean of 2.47 mV at
       tt. They are not compared with the budget yet.
   * - DR-5
     - high
     - The CSL latch sees set and reset together. Both SA outputs rise to 0.65
       to 0.70 V before MN1/MN2 regenerate, the loser is still at 0.47 V (above
       Vthn) at the end of evaluation, and the winner rises above TAIL, where
       its input device conducts backwards. Q falls only after CLK rises,
       which gave a clock-to-Q delay of 262 ps and a skew of 106 ps at tt.
     - The loser falls below Vthn − 100 mV within the sensing window, the
       winner stays below TAIL and the latch trips above the common-mode peak
       of the SA outputs. glitch_mv is a locked row, and skew and clock-to-Q
       stay locked.
     - The csl_dynamic rows (clk_q, skew, glitch) at tt and ss, and the
       winner and loser levels printed by the sizing bench.
     - Schematic part in place (sizing study, sections 3.3 and 4): the loser
       ends at 0.09 V (tt) and 0.11 V (ss), the winner stays 88 mV below
       TAIL until the latch trips, the latch trips 37 mV (tt) and 34 mV (ss)
       above the common-mode peak, the glitch on a repeat is 52 mV and
       89 mV, and clock-to-Q is 162 ps and 209 ps with 9 ps and 25 ps of
       skew at 25 mV of input. The seed paper's 2 Vthn condition is not met
       and study:sizing_latch_off stays open. On Magic's netlist of the
       re-sized cell at tt, clock-to-Q is 236.8 ps, skew 43.9 ps and glitch
       86.8 mV, and at ss Q misses flips, so saff:spec:csl_clk_q, csl_skew
       and csl_glitch stay open.
   * - DR-6
     - medium
     - MP1/MP2 cannot stay saturated over the whole evaluation. The winner
       reached 0.965 V against VB + abs(Vthp) = 0.717 V, and the plan's
       statement of the output swing was wrong.
     - Saturation is judged from the falling edge until the latch input trips,
       and the swing is stated from measured levels.
     - The sizing bench prints the saturation margin over that window at tt,
       ss and ss_cold.
     - In place (sizing study, section 3.2): 175 mV at tt, 90 mV at ss and
       107 mV at ss_cold, from the falling edge until the latch trips.
   * - DR-7
     - medium
     - At a common mode of 0.35 V MT leaves saturation and loses 27% of Is at
       tt, 38% at ss and 50% at ss_cold, with VB at only 0.19 to 0.27 V. No
       row set the common-mode range, and the first cut drew 312 uW
       statically.
     - Wider current sources at the same current raise VB to about 0.45 V. MT
       saturation is a fourth sizing condition. The ranges are 0.10 to 0.30 V
       for the CSL cell and 0.70 to 1.00 V for the baseline, locked as rows at
       tt and ss.
     - The rows csl_cm_range and cv_cm_range, and the tail margin printed by
       the sizing bench.
     - Sizing part in place (sizing study, sections 1.3 and 3.4): VB is
       0.56 V (tt) and 0.47 V (ss). MT stays saturated up to 0.20 V at tt,
       0.10 V at ss and 0.15 V at ss_cold, because Is is 254 uA at tt, so
       study:sizing_tail stays open. Every decision is still right at 0.10 V
       and 0.30 V on the schematic and on the wiring schematic. csl_cm_range
       runs on Magic's netlist, where every decision is right at both ends
       at tt and some are wrong at ss, and saff:spec:csl_cm_range stays
       open. cv_cm_range waits for the baseline.
   * - DR-8
     - medium
     - A fixed span of ±4 sigma (32 mV) leaves a healthy baseline sample at a
       sigma of 12 mV outside the span in 32% of 50-sample runs. The ramp
       never switches, the run is void and the row fails.
     - Spans of at least ±100 mV and at least four times half the stated
       sensitivity, and a coarse ramp followed by a fine one. A bench that
       finds no switching point fails its run.
     - The offset bench on a deck with an injected 60 mV offset source must
       return 60 mV within the agreement bar.
     - In place for the search. csl_offset searches plus and minus
       max(100 mV, twice the stated sensitivity) and fails its run when a
       bracket ends at either end of the span. With 60 mV in series with D
       on the schematic at tt it returns 60.010 mV against 0.000 mV without
       (tests/test_csl_offset.py), and latch stand-ins with a known offset
       and hysteresis are returned within 0.1 mV. The ramp of the agreement
       bench is not built yet, and saff:spec:csl_offset_agree stays open.
   * - DR-9
     - high
     - In the kit's sg13g2_io cells Metal3 is covered by rail bands except
       for gaps of 2 to 7 um, vdd and vss change places between Metal3 and
       Metal4, and neither has a TopMetal2 band. A block routed on Metal3, or
       a template with one band per net, shorts the rails.
     - Release 1 blocks use Metal1 and Metal2 only, with every port on
       Metal2. The template holds the bands per net and per layer and is
       compared with the kit's LEF layer by layer.
     - Generator test that no shape of dr_csl_saff lies above Metal2
       (tests/test_generator.py), with the LEF covering every metal shape. In
       Release 2, the template test against the kit's LEF.
     - Release 1 part in place for dr_csl_saff. dr_cv_saff is not drawn yet.
       The template test is not built yet, and release2:template stays open.
   * - DR-10
     - medium
     - The pending list conflicted with the sign-off command. saff:abutment
       is stale for blocks, rows such as pads:template would clash with a
       later pads configuration, and Release 2 sign-off rows could not be
       added under a lock that may only be narrowed.
     - saff:abutment is dropped, pads:* and ring:* are in the locked list,
       and the project's own rows use keys that no configuration uses.
     - ``signoff run``, which runs ``signoff lock`` against the locked list.
     - In place.
   * - DR-11
     - medium
     - MC3 is nearly off at ss_cold. At a pre-discharge level of 0.49 V its
       on-resistance is 126 kohm, against 4.6 kohm at tt.
     - The sizing study prints the on-resistance of MC1, MC2 and MC3 at every
       corner and sets the pre-discharge depth and the size of MC3 for the
       rated corners. ss_cold is rated only once the cells meet it.
     - The sizing bench at ss_cold.
     - In place (sizing study, section 3.5): with a pre-discharge level of
       0.13 V, MC3 is 1.70 kohm at ss_cold (1.18 kohm at tt, 2.30 kohm at
       ss). The cell is not rated at ss_cold, and study:ss_cold stays open.
   * - DR-12
     - high
     - The run budget priced a decision at three different periods, charged
       characterisation less than one decision costs and undercounted the
       faults. Recomputed, it came to about 320 core-minutes, 40 minutes on
       8 cores and 160 on 2.
     - Each line of the budget is runs times 2.5 s of loading plus the
       decisions at the rated period plus 0.5 ns of start-up at 1.1 s per
       ns, and characterisation is priced at 3.6 s a run (274 core-minutes).
       The first Monte Carlo work measures the real costs on the compact
       netlist and lists any locked sample count that does not fit 60 minutes
       on 2 cores.
     - Measured seconds per run of every bench in the budget, and the CI wall
       time in every closing note.
     - CI wall time is stated in each closing note. The seconds per run of
       the resolve, offset, dynamic and hold benches on Magic's netlist are
       in the budget of the performance datasheet, section 6. The Monte
       Carlo benches of the agreement row are not written yet.
   * - DR-13
     - high
     - The plan referred a node error to the input with two gains that differ
       by a factor of about ten, so the CLK coupling limit was worth either
       0.2 mV or 2 to 4 mV.
     - No hand referral stands alone. The offset bench measures on the
       schematic, at tt and ss, what a known capacitance on OUT, a known
       charge step on OUT at the falling edge and a delvto on MN1 are worth.
       The budget and the wiring limits use those figures, and a limit worth
       more than 0.5 mV is tightened.
     - The referral runs of the sizing study (section 5.1), with the hand
       formula beside each.
     - In place (performance datasheet, section 4, by
       ``python3 -m deskew_ring.referral`` with csl_offset). Per unit at tt
       and ss: 6.73 and 5.13 mV per fF on OUT, 13.7 and 17.0 mV per fC drawn
       out of OUT at the falling edge, and -0.43 and -0.49 mV per mV of
       delvto on MN1. The hand formula gives 35.5 and 47.6 mV per fC,
       because OUT stays sensitive for about 120 ps after the edge where
       the formula integrates only to Vthn (44 ps). The charge figure is
       checked instead by a second simulation: 0.3 fF from CLK to OUT moves
       the threshold by 23.0 mV per fF at tt, against 23.5 mV predicted from
       the load and charge referrals. The limit on OUT against OUTB stays 0.07 fF (0.47 mV),
       and the CLK coupling limit is tightened from 0.05 fF (0.93 mV at ss)
       to 0.025 fF. Every other wiring limit is worth less than 0.5 mV.
   * - DR-14
     - medium
     - The mirror swaps D and DB, QN and QBN, Q and QB, so it makes
       C(D,OUTB) equal to C(DB,OUT) but never C(D,OUT) equal to C(D,OUTB).
       A per-net limit of 0.05 fF on such a net fails a correct layout.
     - Per-net limits only for nets that map to themselves (CLK, TAIL, X,
       VB), and paired sums for the swapped pairs. QN and QBN also keep a
       per-net limit on their coupling to OUT against OUTB (RV-3).
     - The wiring command bench and its rows in signoff/saff.toml, with the
       test test_paired_sum_equal_while_nets_differ (a netlist whose D
       couples 1.8 fF more to one output while the paired sum is equal) and
       test_latch_paired_sum_equal_while_nodes_differ.
     - In place. Eleven of the eighteen wiring rows fail on the drawn cell
       and stay open in signoff/pending under saff:spec (layout datasheet,
       section 2).
   * - DR-15
     - medium
     - With hysteresis h, a fine ramp centred on the coarse crossing misses
       the down crossing in a fraction h / 2 mV of samples, so a 10-sample
       agreement row fails most of the time at h = 0.5 mV, and a broken bench
       would make mc3_deleted look caught.
     - The coarse ramp runs up and down at 4 mV a decision, one decision at
       the far end of the span sets the latch before each fine ramp, and each
       fine ramp runs around the middle of its own coarse step.
     - The agreement bench run on a deck with a known hysteresis (a
       behavioural stand-in) that must return both crossings.
     - Not built yet. saff:spec and fault:mc3_deleted stay open.
   * - DR-16
     - high
     - The offset budget sized the matched pairs from the yield row alone.
       The mean row judges 50 samples against plus and minus 2 mV, so at a
       sigma of 7.1 mV and 1 mV of systematic offset a healthy cell fails
       about one draw of seeds in six. The floorplanned cell gave a mean of
       0.42 mV with the project's seeds and 3.08 mV with seed 20261220.
     - The budget holds the yield, mean and nominal rows together at the
       targets of 0.5 mV of systematic offset and 2 mV of hysteresis, and
       says which row binds.
     - ``python3 -m deskew_ring.budget`` (the three-row table, tested by
       tests/test_budget.py), with 50 schematic samples at tt and ss, and
       ``make seeds`` for the two further seed sets on the redrawn cell.
     - In place (sizing study, section 5.2). The mean row binds at both
       corners and fails at the targets: the budget sigma is 6.54 mV at tt
       and 5.76 mV at ss against 5.41 mV allowed. study:offset_budget
       stays open. On Magic's netlist of the redrawn cell the mean row
       passes with signoff's seeds (1.47 mV, sigma 3.83 mV), and ``make
       seeds`` gives 1.77 mV with seed set 1, 1.34 mV with seed set 2 and
       0.70 mV with seed 20261220 (performance datasheet, section 3.3).
   * - DR-17
     - high
     - The yield arithmetic assumed 1 mV of hysteresis and nothing held it.
       The extracted cell showed 22 mV at tt and 94 mV at ss, and the rate
       margin was taken at the full 25 mV while the 99th-percentile sample
       sees about 8 mV.
     - Hysteresis at most 2 mV at tt and ss on the extracted netlist, and the
       rate shown at plus and minus 4 mV per input.
     - ``python3 -m deskew_ring.margins`` on the wiring schematic (targets
       hysteresis and decisions at 16 mVpp, tested by tests/test_margins.py),
       and the hysteresis row that comes with the redraw.
     - Measured, not met (sizing study, section 7.4): 3.46 mV at tt and
       18.6 mV at ss on the wiring schematic, and the 16 mVpp decisions are
       wrong at ss. At ss the hysteresis is a settling effect of the rate
       (1.28 mV at 1 GHz). The row csl_hysteresis of signoff/saff.toml holds
       it within plus and minus 2 mV at tt and ss; on Magic's netlist of
       the redrawn cell it is 3.37 mV and 34.97 mV (performance datasheet,
       section 3.1), and saff:spec:csl_hysteresis stays open.
   * - DR-18
     - high
     - A 20 % margin on the 6 fF clock row is 4.8 fF, below the 5.0 fF that
       the schematic drew with no wiring, and more current for speed widens
       MC1 and MC2.
     - A clock-charge budget by part, a CLK wiring target well below 3 fF,
       and MC1 and MC2 sized from the current they sink.
     - ``python3 -m deskew_ring.clock`` (parts of the clock charge and the
       sink width, tested by tests/test_clock.py, whose gate charge is
       checked against a hand calculation).
     - Measured, not met (sizing study, section 7.3): 7.82 fF at tt on the
       wiring schematic, of which the clocked gates are 4.62 fF against a
       part of 2.4 fF. MC1 and MC2 at the fewest fingers that sink Id + Is /
       2 at ss. saff:spec:csl_clock_load stays open.
   * - DR-19
     - high
     - A bar for mc3_deleted set on the schematic cannot separate the fault
       from the healthy extracted cell, whose hysteresis was ten times the
       fault's.
     - The bar is set from runs of the re-sized healthy cell and the fault
       copy on the extracted netlist at tt and ss.
     - The [[fault]] entry with both extracted runs, in the Monte Carlo work
       after the redraw.
     - Not built yet. fault:mc3_deleted stays open.
   * - DR-20
     - high
     - The per-run times summed to about 90 core-minutes where the wall time
       allowed 52, and with the agreement rows, the faults, the baseline and
       characterisation the plan came to about 330 core-minutes against 120.
     - The spec group is timed pinned to two cores at every change of a
       bench or a sample count, searches use the fewest steps that resolve a
       tenth of their bar, and the junction-mended and klayout-pex runs stay
       out of the gating test.
     - The two-core time of the spec group in the closing note of each
       change that touches a bench or a count.
     - In place. The junction-mended runs are gone with the devices that
       needed them (sizing study, section 7.6), and ``make test`` runs only
       pytest and signoff. Pinned to two cores the spec group of the
       redrawn cell took 3332 s (performance datasheet, section 6), so
       CI on a two-core machine does not fit 60 minutes with the counts of
       the specification.


2 Cases from a second review of the plan
========================================

A second review of the plan raised the cases in the following table, which
gives the outcome of the shortest run that could show each. Case 1 did not
hold as a failure, but its row stays in the configuration. Cases 2 and 3 hold
for the plan and stay open in signoff/pending until their benches exist.

.. list-table::
   :header-rows: 1
   :widths: 5 33 26 18 18

   * - No.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 1
     - After a decision, while CLK is held low, the current source of the
       winner can leave only through its own input device, and the winner
       settles above TAIL. The loser's MN device must then sink 2 Id + Is
       rather than Id. Sized for Id, it could lose the stored state while CLK
       is low.
     - None needed for the first cut. In schematic runs of csl_hold with
       device current probes added, read at the end of the low hold, the
       winner does settle 50 to 60 mV above TAIL and the loser's MN device
       does sink about 2 Id + Is (155 uA at tt, 101 uA at ss), but its gate is the winner at 0.92 to 0.97 V, so
       the loser stays at 0.20 to 0.25 V and Q holds. The margin is least at
       ss with a common mode of 0.10 V (loser 0.40 V), which the sizing study
       must keep.
     - The rows csl_hold_low and csl_hold_high (bench csl_hold): one
       decision each way, then CLK low for 20 ns while D and DB reverse.
     - Passes on the schematic (``signoff sim ... csl_hold --schematic``)
       and on the extracted layout in ``signoff run``, at tt and ss.
   * - 2
     - The mean of 50 mismatch samples has a standard error of about 1.4 mV
       for a CSL cell at a sigma of 9.7 mV, and 2.7 mV for the baseline at
       19 mV. Both are comparable to the specification's 2 mV limit, so the
       sampled mean rows cannot resolve a systematic offset.
     - An offset row for each cell with mismatch off, on the extracted
       netlist at tt and ss, held to ±2 mV beside the sampled rows.
     - The rows csl_offset_nominal and cv_offset_nominal.
     - Rows written. Not run yet, because the offset benches and the
       baseline cell are not written; saff:spec:csl_offset_nominal and
       saff:spec:cv_* stay open.
   * - 3
     - The requirements make ngspice on the klayout-pex netlists at tt and ss
       the proof of Release 1, but the plan (deskew-ring architecture,
       section 6.4) compares the two extractions at one point only, and
       nothing gates on it.
     - The resolve, offset and dynamic benches run on the klayout-pex
       netlists of both cells at tt and ss against the locked limits, as a CI
       gate.
     - Those bench runs in CI.
     - Not built yet. study:kpex_extraction stays open.


3 Review of the re-sizing
=========================

The re-sizing of dr_csl_saff in the sizing study adds two devices to the
plan's circuit, the kickback cancellation MK1 and MK2. It was reviewed by a
reviewer who had no part in it and who read the requirements, the plan, the
design review and the re-sized schematic. The findings are given in the
following table, with the figures of the review's own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run, status
   * - RV-1
     - high
     - The drawn cell still has the first floorplan, and the larger devices
       made its wiring worse. Magic's netlist gives 328 fF of wiring
       (OUT 50 fF, QN 67 fF), 19.5 fF of clock load at tt against the
       specification's 6 fF (4.85 fF on the schematic) and 1848 um². At
       2 GHz with 50 mVpp it repeats the held state, and at 500 MHz and ss
       its hysteresis is 58 mV.
     - None in the sizing study. The floorplan of the plan's section 5.6 is
       not drawn yet, and the sizes are judged again on its extracted
       netlist.
     - The specification rows on the extracted netlist. The net-driven
       floorplan (layout datasheet) cuts the wiring to 132 fF (OUT 12.4 fF,
       QN 14.7 fF, CLK 5.0 fF) and the area to 843.2 um². The floorplan
       with the latch across the well boundary (layout datasheet, section
       1.1) cuts them to 101 fF (OUT 15.0 fF, QN 6.7 fF, CLK 6.2 fF) and
       759.7 um², still above the wiring limits, and saff:spec:csl_wiring_*
       lists each. The clock load is 10.75 fF at tt and 10.04 fF at ss on
       Magic's netlist: saff:spec:csl_clock_load.
   * - RV-2
     - high
     - Clock-to-Q misses the specification's 200 ps at ss already on the
       schematic: 233 ps at ss, 185 ps at tt and 254 ps at ss_cold (sizing
       study, section 4). At ss about 91 ps go to the SA, 54 ps to the
       latch node and 69 ps to the output inverter.
     - None yet. More speed at ss needs more current or less capacitance on
       OUT and the latch nodes. On the schematic, doubling the output
       inverters gave 241 ps at ss and MS and MR of 3.2 um gave 247 ps.
       About 10 % more bias current with MC1 and MC2 at 0.8 um gave 214 ps
       but 64 ps of skew, against the specification's 30 ps.
     - csl_dynamic on the extracted netlist: 290 ps at tt on Magic's
       netlist (261 ps with the junctions of MK1 and MK2 mended), and missed
       flips at ss, with 185 ps and 232 ps on the schematic. Open:
       saff:spec:csl_clk_q. The sizing must be redone for the extracted
       wiring.
   * - RV-3
     - medium
     - MK1 and MK2 cancel the kickback only while QN couples equally to OUT
       and OUTB (and QBN likewise). A mirror-symmetric 0.5 fF from QN to OUT
       and from QBN to OUTB passes every wiring limit of the plan's section
       5.6, which holds only the paired sums, yet raises the hysteresis from
       0.11 to 6.1 mV at tt and from 1.5 to 7.3 mV at ss, about 12 mV per
       fF.
     - A per-net limit on abs(C(QN,OUT) - C(QN,OUTB)) and on the QBN pair of
       about 0.1 fF, or a hysteresis row on the extracted netlist, must come
       with the wiring limits of the plan's section 5.6, whose table is not
       changed here.
     - The wiring rows csl_wiring_qn_out and csl_wiring_qbn_out (0.1 fF),
       which the drawn cell meets (0.047 fF and 0.061 fF, layout datasheet,
       section 2) on the second floorplan, but not on the floorplan that
       replaced it (0.240 fF and 0.212 fF), and their rows are open.
       csl_offset prints the hysteresis on the extracted netlist: 22.1 mV
       at tt and 93.9 mV at ss on Magic's netlist, mostly because the cell
       is still settling from the setting decision at 2 GHz.
   * - RV-4
     - medium
     - A hysteresis row for the fault mc3_deleted, with its bar set at tt
       from the schematic, cannot separate the fault from a healthy drawn
       cell. With MC3 deleted the schematic shows 7.3 mV at tt (126.6 mV at
       ss), and a healthy cell with the coupling of RV-3 shows 6.1 mV at tt.
     - Judge that row at ss, and set its bar from healthy runs on the
       extracted netlist.
     - Not built yet. fault:mc3_deleted stays open.

The review found no fault in MK1 and MK2 themselves. Their threshold mismatch
moves the offset by less than 0.01 mV per mV, they survive LVS and
extraction, and every decision at 100 MHz and every hold of 20 ns is right at
tt, ss and ss_cold. Later runs on the compact floorplan found that Magic's
netlist gives each of them a source junction of the whole latch node, about
12 um² where 0.4 um² is drawn (performance datasheet, section 3.3). Their
sources are now the private nodes K1 and K2, and Magic extracts their
junctions as drawn (sizing study, section 7.6).


4 Review of the sizing with the wiring
======================================

The sizing with the wiring in the loop (sizing study, section 7) changed the
circuit beyond widths: MK1 and MK2 have their sources on floating private
nodes, and MNC is wider so that the latch holds with CLK stopped high. It was
reviewed by a reviewer who had no part in it and who read the requirements,
the plan, the schematic and the sizing study. The figures come from the
review's own ngspice runs on the wiring schematic with the kit's models,
mostly with the review's own copy of the offset search. The findings are
given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix, or the reason for none
     - Test or run, status
   * - RV-5
     - medium
     - At ss on the wiring schematic the yield row, not the mean row, binds.
       With the kit's mismatch, seeds 1 to 40, csl_resolve gets one sample
       of 40 wrong at 50 mVpp, against at most 1 %. The search on the same
       samples gives a sigma of 5.94 mV and 18.0 mV of hysteresis on average,
       which leaves the yield row about 4.4 mV of sigma once the resolution
       gap of RV-6 is counted. The three-row table used the bare schematic's
       hysteresis.
     - The sizing study states the yield row at the wiring schematic's
       hysteresis beside the three-row table.
     - Sizing study, section 5.2. The 200-sample yield row on the extracted
       netlist is the specification's, and csl_yield stays open in
       signoff/pending.
   * - RV-6
     - medium
     - The offset search decides a step by V(Q) > V(QB) at its read, while
       csl_resolve needs Q and QB beyond 80 % and 20 % of the supply. At ss
       on the wiring schematic, mismatch off, after Q = 0, +9.0 mV leaves Q
       at 0.047 V and QB at 0.043 V and is counted as a 0. The search reads
       +8.96 mV where Q first passes 80 % at +13.05 mV, so search_mv and
       hysteresis_mv understate what the resolve row needs by about 4.3 mV a
       side.
     - The search must treat a step without valid levels as undecided. The
       bench is mended with the offset and agreement work.
     - A stand-in latch that leaves both outputs low inside a known band,
       through the real csl_offset bench (tests/test_csl_offset.py). It
       fails today and stays in as the listed miss miss:csl_offset_undecided.
   * - RV-7
     - medium
     - With floating K1 and K2 the kickback cancellation depends on the
       corner. With mismatch off at 2 GHz the hysteresis is 13.3 mV (tt) and
       21.6 mV (ss) without MK1 and MK2, 3.7 mV and 17.5 mV as drawn, and
       -5.9 mV and 8.8 mV with their sources tied to the latch node. The
       drawn devices remove 72 % of the kickback at tt and 19 % at ss, so no
       width meets 2 mV at both corners.
     - None in this sizing. A coupling element whose value does not hang on
       a floating node, such as a metal finger capacitor from OUTB to QN, is
       to be tuned at tt and ss together with the redraw.
     - Hysteresis on the wiring schematic and on Magic's netlist (sizing
       study, section 7.4). Open under saff:spec:csl_clk_q, whose hysteresis
       at ss it shares.
   * - RV-8
     - low
     - At ss_cold with mismatch, 4 of 12 samples decide late at 50 mVpp: one
       period after the edge Q reads 0.40 V to 0.66 V. With mismatch off at a
       common mode of 0.30 V the search at ss_cold shows +14.45 mV.
     - None while ss_cold is not rated.
     - csl_stop and csl_resolve with mismatch at ss_cold before that corner
       is rated. study:ss_cold stays open.

The review found no fault in power-up with CLK high or low (Q and QB come up
legal and complementary at every corner), in the hold with CLK stopped high
or low for 20 ns, or in the history of K1 and K2: after a 3 us stop of the
clock, the search offset moves by 0.4 mV or less at every corner. It found
that a DC operating point with CLK low lands on the metastable point of the
sense amplifier, which no bench uses today.
