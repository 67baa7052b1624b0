* ============================================================================
* stand_in.spice   behavioural flip-flop with a known input offset
* ============================================================================
* known_offset (V) comes from the test as a runner parameter.
.subckt dr_csl_saff CLK D DB Q QB VDD VSS
.model clocked sw(vt={vdd/2} vh=0 ron=10 roff=1e12)

* ---------------------------------------------------------------- compare ---
Bcmp  C   VSS  v = v(VDD) * (0.5 + 0.5 * tanh((v(D) - v(DB) - {known_offset}) / 1e-7))

* ---------------------------------------------------------------- capture ---
* The master follows while CLK is high and holds from the falling edge, the
* slave follows while CLK is low and holds while CLK is high.
Sm    C   M    CLK  VSS  clocked
Cm    M   VSS  10f
Bs    CS  VSS  v = v(VDD) - v(CLK)
Ss    M   S    CS   VSS  clocked
Cs    S   VSS  10f

* ---------------------------------------------------------------- outputs ---
Bq    Q   VSS  v = v(VDD) * (0.5 + 0.5 * tanh((v(S) - v(VDD) / 2) / 1e-3))
Bqb   QB  VSS  v = v(VDD) - v(Q)
.ends dr_csl_saff
