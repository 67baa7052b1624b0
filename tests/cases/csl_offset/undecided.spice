* undecided: flip-flop whose outputs stay low near its threshold
* ============================================================================
* undecided.spice   flip-flop undecided within a band about 0 mV
* ============================================================================
* undecided_band (V) is a global parameter given with it.
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
.model clocked sw(vt={vdd/2} vh=0 ron=10 roff=1e12)

* ---------------------------------------------------------------- capture ---
* V(D) - V(DB) itself is held, not a decision, so that the outputs can tell
* an input inside the band from one beyond it.
Bin   C   VSS  v = v(D) - v(DB)
Sm    C   M    CLK  VSS  clocked
Cm    M   VSS  10f
Bm    MB  VSS  v = v(M)
Bs    CS  VSS  v = v(VDD) - v(CLK)
Ss    MB  S    CS   VSS  clocked
Cs    S   VSS  10f

* ---------------------------------------------------------------- band ------
Ba    A   VSS  v = 0.5 + 0.5 * tanh((v(S) - {undecided_band}) / 1e-7)
Bb    B   VSS  v = 0.5 + 0.5 * tanh((-v(S) - {undecided_band}) / 1e-7)
Bsg   G   VSS  v = tanh(v(S) / 1e-7)

* ---------------------------------------------------------------- outputs ---
* Inside the band Q and QB both stay near 40 mV and differ by 10 mV, the
* higher one following the sign of the input, so Q > QB still changes at
* 0 mV while neither output is beyond 80 % or 20 % of the supply.
Bq    Q   VSS  v = v(VDD) * v(A) + (1 - v(A) - v(B)) * (40m + 5m * v(G))
Bqb   QB  VSS  v = v(VDD) * v(B) + (1 - v(A) - v(B)) * (40m - 5m * v(G))
.ends dr_csl_saff
