* csl_offset: dr_csl_saff input offset by a binary search over decisions
* ============================================================================
* csl_offset.sp   CSL-SAFF input offset, 14-step binary search
* ============================================================================
.include ratings.sp

* search_mv is the differential input V(D) - V(DB) at which Q changes, in mV.
* A cell that needs D above DB to give Q = 1 has a positive offset.

* ---------------------------------------------------------------- stimulus --
.param period = {1/fclk}
.param edge   = 20p
.param span   = {max(100m, 2 * sens_mvpp * 1m)}

Vdd   VDD  0  {vdd}
Vss   VSS  0  0

* Two decisions one period apart: a setting decision falling at start and
* the decision under test a period later, read as CLK would fall again. The
* operating point holds CLK high, so the outputs are already pre-discharged
* and the first half period is cut to start.
.param start = 50p
Vclk  CLK  0  pwl(0 {vdd}
+                 {start - edge/2}            {vdd}  {start + edge/2}            0
+                 {start + period/2 - edge/2} 0      {start + period/2 + edge/2} {vdd}
+                 {start + period - edge/2}   {vdd}  {start + period + edge/2}   0
+                 {start + 1.5*period - edge/2} 0    {start + 1.5*period + edge/2} {vdd})

* Vset drives the setting decision and Vtest the decision under test, both as
* V(D) - V(DB). The input moves from one to the other at the rising edge.
Vtest T    0  dc 0
Vset  S    0  dc 0
Vwin  W    0  pwl(0 0  {start + period/2 - edge/2} 0  {start + period/2 + edge/2} 1)
Bd    D    0  v = {vcm} + (v(S) + (v(T) - v(S)) * v(W)) / 2
Bdb   DB   0  v = {vcm} - (v(S) + (v(T) - v(S)) * v(W)) / 2

* ---------------------------------------------------------------- device ----
Xdut  CLK D DB Q QB VDD VSS  dr_csl_saff
Cq    Q    0  {cload}
Cqb   QB   0  {cload}

.csparam span    = {span}
.csparam stop    = {start + 2*period - edge/2}
.csparam setting = {start + period - edge/2}
.csparam half    = {vdd/2}
.csparam moved   = {start + period/2 - edge/2}
.csparam tested  = {start + period/2 + edge/2}
.csparam back    = {start + 1.5*period - 1.5*edge}
.csparam rising  = {start + 1.5*period - edge/2}

* ---------------------------------------------------------------- search ----
* The held state of the latch moves the threshold by the hysteresis, so a
* setting decision at one end of the span comes before every decision under
* test. One search of 14 steps runs after Q = 0 (its threshold is rise_mv)
* and one after Q = 1 (fall_mv), and search_mv is their mean.
*
* Each step is a transient from its own operating point. alter keeps the
* circuit as parsed, so a mismatch sample is the same in every step. A search
* whose bracket ends at either end of the span found no switching point (or
* Q follows DB), and fails the run.
*
* Q and QB are also read over the last 10 ps before the decision under test,
* where the setting decision must have left Q at the held level and QB
* opposite, each across half supply. Q > QB alone would take an output stuck
* at a rail for a decision. The end of a step is no place for this check,
* because near the threshold the cell can leave Q and QB both low.
*
* The search cannot tell the capture edge, because the input under test
* stays on through the rising edge that follows its decision. An edge check
* after the searches decides the end of the span opposite the setting value
* and returns the input to the setting value in a ramp that ends as CLK
* starts to rise, so a cell that captures on the rising edge keeps the held
* Q and fails the run. The searches keep their own stimulus, because near
* the threshold the cell is still resolving at that edge, and a return of
* the input before it raises the hysteresis on Magic's netlist at ss by
* millivolts.
.control
save v(q) v(qb)

* Made before the first transient, these vectors live in the const plot and
* keep their values through each analysis and destroy all.
let steps    = 14
let step     = 1
let input    = 0
let decision = 0
let margin   = 0
let weakest  = 1e3
let unset    = 0
let low      = 0
let high     = 0
let found    = 0
let rise_mv  = 0
let fall_mv  = 0
let wanted   = 0
let kept     = 0
let q_end    = 0
let qb_end   = 0

foreach held 0 1
  alter vset dc = (2 * $held - 1) * span
  let low   = -span
  let high  = span
  let step  = 1
  let unset = 0
  while step le steps
    let input = (low + high) / 2
    alter vtest dc = input
    tran 2p $&stop
    let last     = length(v(q)) - 1
    let decision = v(q)[last] gt v(qb)[last]
    let margin   = abs(v(q)[last] - v(qb)[last])
    let window   = (time ge setting - 10e-12) * (time le setting)
    let q_set    = vecmax(v(q) * window)
    let qb_set   = vecmax(v(qb) * window)
    if ((q_set gt half) ne $held) or ((qb_set gt half) eq $held)
      let unset = unset + 1
    end
    destroy all
    if margin lt weakest
      let weakest = margin
    end
    if decision eq 1
      let high = input
    else
      let low = input
    end
    let step = step + 1
  end

  if (low le -span) or (high ge span)
    echo "Error: csl_offset found no switching point within $&span V after Q = $held"
  end
  if unset gt 0
    echo "Error: csl_offset setting decision missed Q = $held in $&unset steps"
  end
  if (low gt -span) and (high lt span) and (unset eq 0)
    let found = found + 1
  end
  if $held eq 0
    let rise_mv = (low + high) / 2 * 1e3
  else
    let fall_mv = (low + high) / 2 * 1e3
  end
end

* ---------------------------------------------------------------- edge ------
alter @vwin[pwl] = [ 0 0  $&moved 0  $&tested 1  $&back 1  $&rising 0 ]
foreach held 0 1
  alter vset dc = (2 * $held - 1) * span
  alter vtest dc = (1 - 2 * $held) * span
  let wanted = 1 - $held
  tran 2p $&stop
  let last   = length(v(q)) - 1
  let q_end  = v(q)[last]
  let qb_end = v(qb)[last]
  destroy all
  if ((q_end gt half) eq wanted) and ((qb_end gt half) ne wanted)
    let kept = kept + 1
  else
    echo "Error: csl_offset edge check missed Q = $&wanted after Q = $held"
  end
end

* ---------------------------------------------------------------- figures ---
let span_mv  = span * 1e3
let step_mv  = (high - low) * 1e3
let margin_v = weakest
print span_mv step_mv margin_v
if (found eq 2) and (kept eq 2)
  let search_mv     = (rise_mv + fall_mv) / 2
  let hysteresis_mv = rise_mv - fall_mv
  print rise_mv fall_mv search_mv hysteresis_mv
end
.endc

.end
