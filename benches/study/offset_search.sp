* offset_search: dr_csl_saff input offset by a binary search over decisions
* ============================================================================
* offset_search.sp   CSL-SAFF input offset, 14-step binary search
* ============================================================================

* vcm and vos come from the runner (0.2 V and 0 by default there), because a
* .param written here would override the runner's value.

* search_mv is the differential input V(D) - V(DB) at which Q changes, in mV.
* A cell that needs D above DB to give Q = 1 has a positive offset.

* ---------------------------------------------------------------- stimulus --
.param span  = 100m
.param cload = 5f
.csparam span = {span}
.csparam half = {vdd/2}

Vdd   VDD  0  {vdd}
Vss   VSS  0  0

* Two falling edges a step at the rated 2 GHz: the setting decision at 0.5 ns
* and the decision under test at 1.0 ns, read at 1.49 ns with CLK high again.
Vclk  CLK  0  pwl(0 {vdd}  0.5n {vdd}  0.52n 0  0.75n 0  0.77n {vdd}
+                 1.0n {vdd}  1.02n 0  1.25n 0  1.27n {vdd})

* Vset drives the setting decision and Vtest the decision under test, both as
* V(D) - V(DB); the input moves from one to the other while CLK is high.
Vtest T    0  dc 0
Vset  S    0  dc 0
Vwin  W    0  pwl(0 0  0.8n 0  0.85n 1)
Bd    DA   0  v = {vcm} + (v(S) + (v(T) - v(S)) * v(W)) / 2
Bdb   DB   0  v = {vcm} - (v(S) + (v(T) - v(S)) * v(W)) / 2

* The injected offset lowers the cell's D below the driven level by vos, so
* the search returns the cell's own offset plus vos.
Vvos  DA   D  dc {vos}

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff
Cq    Q    0  {cload}
Cqb   QB   0  {cload}

* ---------------------------------------------------------------- search ----
* The latch's held state moves the threshold, and an operating point leaves
* it wherever Newton lands, so a setting decision at one end of the span
* fixes it before every decision under test. One search runs after Q = 0 is
* held (its threshold is rise_mv) and one after Q = 1 (fall_mv).
*
* Each step is a transient from its own operating point. alter keeps the
* circuit as parsed, so a seeded mismatch draw is the same in every step.
* Steps 1 and 2 decide at the ends of the span, steps 3 to 16 halve the
* bracket, and steps 17 and 18 repeat the final bracket ends, which a redrawn
* or unsteady circuit would not reproduce.
*
* The input under test stays on through the rising edge at 1.26 ns, so the
* search alone cannot tell the capture edge. An edge check after the
* searches decides the end of the span opposite the setting value and
* returns the input to the setting value from 1.23 ns to 1.25 ns, so a cell
* that captures on the rising edge keeps the held Q and fails the run. The
* searches keep their own stimulus, as in csl_offset.
.control
save v(q) v(qb)

* Made before the first transient, every vector below lives in the const
* plot, so it keeps its value through each analysis and destroy all.
let steps       = 14
let total       = steps + 4
let step        = 1
let input       = 0
let decision    = 0
let margin      = 0
let weakest     = 1e3
let low         = 0
let high        = 0
let at_low      = 0
let at_high     = 0
let repeat_low  = 0
let repeat_high = 0
let valid       = 1
let rise_mv     = 0
let fall_mv     = 0
let wanted      = 0
let q_end       = 0
let qb_end      = 0

foreach held 0 1
  alter vset dc = (2 * $held - 1) * span
  let step = 1
  let low  = -span
  let high = span

  while step le total
    if step eq 1
      let input = -span
    end
    if step eq 2
      let input = span
    end
    if (step gt 2) and (step le steps + 2)
      let input = (low + high) / 2
    end
    if step eq total - 1
      let input = low
    end
    if step eq total
      let input = high
    end

    alter vtest dc = input
    tran 2p 1.49n
    let last     = length(v(q)) - 1
    let decision = v(q)[last] gt v(qb)[last]
    let margin   = abs(v(q)[last] - v(qb)[last])
    destroy all

    if margin lt weakest
      let weakest = margin
    end
    if step eq 1
      let at_low = decision
    end
    if step eq 2
      let at_high = decision
    end
    if (step gt 2) and (step le steps + 2)
      if decision eq at_high
        let high = input
      else
        let low = input
      end
    end
    if step eq total - 1
      let repeat_low = decision
    end
    if step eq total
      let repeat_high = decision
    end

    * nothing to search when the ends agree or Q follows DB
    if (step eq 2) and ((at_low eq at_high) or (at_high eq 0))
      let step = total
    end
    let step = step + 1
  end

  if at_low eq at_high
    echo "offset_search failed: both ends of the span give Q = $&at_low after Q = $held"
    let valid = 0
  end
  if (at_low ne at_high) and (at_high eq 0)
    echo "offset_search failed: Q follows DB, not D, after Q = $held"
    let valid = 0
  end
  if (at_low ne at_high) and (at_high eq 1) and ((repeat_low ne 0) or (repeat_high ne 1))
    echo "offset_search failed: a repeated decision differs from the first after Q = $held"
    let valid = 0
  end
  if $held eq 0
    let rise_mv = (low + high) / 2 * 1e3
  else
    let fall_mv = (low + high) / 2 * 1e3
  end
end

* ---------------------------------------------------------------- edge ------
alter @vwin[pwl] = [ 0 0  0.8n 0  0.85n 1  1.23n 1  1.25n 0 ]
foreach held 0 1
  alter vset dc = (2 * $held - 1) * span
  alter vtest dc = (1 - 2 * $held) * span
  let wanted = 1 - $held
  tran 2p 1.49n
  let last   = length(v(q)) - 1
  let q_end  = v(q)[last]
  let qb_end = v(qb)[last]
  destroy all
  if ((q_end gt half) ne wanted) or ((qb_end gt half) eq wanted)
    echo "offset_search failed: the edge check missed Q = $&wanted after Q = $held"
    let valid = 0
  end
end

* ---------------------------------------------------------------- figures ---
let span_mv  = span * 1e3
let step_mv  = (high - low) * 1e3
let margin_v = weakest
print span_mv step_mv margin_v
if valid eq 1
  let search_mv     = (rise_mv + fall_mv) / 2
  let hysteresis_mv = rise_mv - fall_mv
  print rise_mv fall_mv search_mv hysteresis_mv
end
.endc

.end
