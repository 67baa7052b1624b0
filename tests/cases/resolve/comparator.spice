* ============================================================================
* comparator.spice   stand-in flip-flop with a known input offset
* ============================================================================
* D - DB less the offset is tracked while CLK is high and passed on while it
* is low, so Q takes the decision as CLK falls and holds it through the next
* high phase. The deck sets the offset as the parameter offset.
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
Bin     IN    VSS  V = V(D) - V(DB) - {offset}
Smaster IN    HELD CLK  VSS  track_high
Cmaster HELD  VSS  1p
Bheld   COPY  VSS  V = V(HELD)
Sslave  COPY  OUT  VSS  CLK  track_low
Cslave  OUT   VSS  1p
Bq      Q     VSS  V = V(VDD, VSS) * (0.5 + 0.5 * tanh(V(OUT) / 0.2m))
Bqb     QB    VSS  V = V(VDD, VSS) * (0.5 - 0.5 * tanh(V(OUT) / 0.2m))
.model track_high sw(vt=0.6 vh=0 ron=1 roff=1t)
.model track_low  sw(vt=-0.6 vh=0 ron=1 roff=1t)
.ends dr_csl_saff
