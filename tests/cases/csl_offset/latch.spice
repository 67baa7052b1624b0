* ============================================================================
* latch.spice   comparator-latch with a set offset and hysteresis
* ============================================================================
* latch_offset and latch_hysteresis (V) are global parameters given with it.
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
.model clocked sw(vt={vdd/2} vh=0 ron=10 roff=1e12)

* ---------------------------------------------------------------- compare ---
* The threshold sits half the hysteresis above the offset while the held
* state P is low, and half of it below while P is high.
Bcmp  C   VSS  v = v(VDD) * (0.5 + 0.5 * tanh((v(D) - v(DB) - {latch_offset}
+                - {latch_hysteresis} * (0.5 - v(P) / v(VDD))) / 1e-7))

* ---------------------------------------------------------------- capture ---
* The master follows while CLK is high and holds from the falling edge, the
* slave follows while CLK is low and holds while CLK is high. The slave is fed
* through Bm, because charge shared with Cm would leave S at mid-supply.
Sm    C   M    CLK  VSS  clocked
Cm    M   VSS  10f
Bm    MB  VSS  v = v(M)
Bs    CS  VSS  v = v(VDD) - v(CLK)
Ss    MB  S    CS   VSS  clocked
Cs    S   VSS  10f
Bp    P   VSS  v = v(VDD) * (0.5 + 0.5 * tanh((v(S) - v(VDD) / 2) / 1e-3))

* ---------------------------------------------------------------- outputs ---
Bq    Q   VSS  v = v(P)
Bqb   QB  VSS  v = v(VDD) - v(P)
.ends dr_csl_saff
